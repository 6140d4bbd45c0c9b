# loudless-rail

loudless-rail is a capless low-dropout regulator, delivered as hard IP in IHP SG13G2. It supplies 1.2 V from a 3.0 to 3.6 V rail to the VCO and charge pump of a SerDes clock PLL, for loads of 50 uA to 2 mA with 200 pF of decoupling on the load side. Its main figure is integrated output noise from 10 kHz to 1 MHz, because every microvolt on this rail becomes jitter.

The loop is a two-stage Miller amplifier. A PMOS-input current-mirror OTA drives the gate of a PMOS pass device, and an rppd divider of ratio two closes the loop against a 0.6 V reference from outside the IP. The Miller capacitor Cc runs in series with a triode PMOS (Mz) whose gate voltage is copied from a diode (M10) fed by a scaled replica of the pass device at its current density. Mz therefore conducts like a scaled copy of the pass device, so its resistance tracks 1/gm2 and the compensation zero follows the output pole from 50 uA to 2 mA. A second replica adds OTA tail current in proportion to the load, which raises the crossover, and with it the supply rejection at 100 kHz, at full load.

Above the crossover Cc holds the pass gate to VOUT, so the pass device would carry ripple and fast edges of VIN straight to VOUT. Its source therefore sits on a quiet rail, vq, driven from VIN by an NMOS source follower whose gate sits on a 5 us RC filter. Every replica of the pass device is one or two 5 um fingers of the pass array itself, at its ends, so each shares the array's finger width, L, well and vq straps. The VSG clamp and the OTA's output mirror sit on vq too, and Mz is sized for the pass device's transconductance as the follower degenerates it.

While VOUT is too low for M10 to give Mz its gate drive (during the soft-start ramp and after an overload), a switched rppd bypass ties Cc to VOUT, and it opens once a copy of M10 carries most of its current. Once closed, a latch holds it closed until then, so a climb at light load does not toggle it. An undervoltage lock-out keeps the pass gate at vq and the soft-start capacitor empty until VIN passes the rising threshold, so every start is soft, whether EN or VIN rises last.

A current limit senses the pass current with one more replica on vq. Above about 250 times a bias-derived reference it lifts the pass gate, and a copy of the excess empties the soft-start capacitor, so the OTA leaves saturation. When the short or overload goes, VOUT returns through the soft-start ramp without overshoot.

## Block diagram

```
           VIN ──────────┬──────────────┬───────────────┬──────────────┐
                         │              │               │              │
   EN ──> ldo_enable ──> ldo_bias ──pbias──> ldo_softstart ──ss──┐     │
            │ run_h      │ ok                                    │     │
            │            └──────────pbias─────────┐              │     │
            └───────────────────────────────────> ldo_ota <──────┘     │
   VREF ──────────────────────────────────────>  (ref, ss, fb)         │
                                                   │ gate              │
                                  ┌────────────────┼─────────────┐     │
                                  │           ldo_comp <─vq── ldo_pass─┘
                                  │      (Cc, Mz, M10) <─nrep── (array, replicas)
                                  │                              │
                                  └──────── VOUT ────────────────┴──> load
                                              │
                                         ldo_divider ──fb──> ldo_ota

   ldo_limit: senses the pass current on vq, lifts the gate and empties ss in an overload
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VIN | supply | 3.0 to 3.6 V input rail |
| VOUT | output | 1.2 V, 50 uA to 2 mA, 200 pF on the load side |
| VREF | input | 0.6 V reference, drives one MOS gate |
| EN | input | CMOS enable of the VIN domain; with EN low the IP draws leakage only |
| VSS | ground | |

## Results

Every figure below comes from the run `make test` of this revision (its `signoff run signoff/ldo.toml`). The error amplifier (`ldo_ota`), the compensation block (`ldo_comp`) and the pass block (`ldo_pass`) are simulated from their extracted layouts (wiring capacitance only), and the other five blocks from their schematics with estimated wire loads. The extraction of `ldo_pass` is simulated with the identical parallel fingers of its pass array merged into one instance each (`make merged`), since 346 separate transistors made every bench about three times slower. signoff labels these rows "schematic", since not every block is drawn. The run writes them to `build/signoff/ldo/spec/table.md`. Worst is over the five corners of the specification (tt; ss at 3.0 V, -40 C and 105 C; ff at 3.6 V, -40 C and 105 C) and, where stated, over 30 mismatch samples at each corner.

| Figure | Limit | Worst (extracted blocks) | Where |
|---|---|---|---|
| Output after enable, 2 mA | 1.17 to 1.23 V | 1.2004 V | tt |
| Phase margin, 50 uA to 2 mA | at least 50 deg (stretch 60) | 63.3 deg | ff_3v6_105, 50 uA |
| Integrated output noise, 10 kHz to 1 MHz, 2 mA | at most 150 uVrms (stretch 80) | 49.2 uVrms | ss_3v0_105 |
| Output voltage, 50 uA to 2 mA | 1.17 to 1.23 V | 1.2012 V | ff_3v6_105 |
| Output voltage, mismatch mean plus and minus 3 sigma, 50 uA | 1.17 to 1.23 V | 1.1943 to 1.2083 V | tt and ff_3v6_105 |
| Output voltage, mismatch mean plus and minus 3 sigma, 2 mA | 1.17 to 1.23 V | 1.1938 to 1.2074 V | ff_3v6_105 and ss_3v0_105 |
| Supply rejection at 100 kHz, 2 mA | at least 25 dB | 42.2 dB | ff_3v6_105 |
| Undershoot, 0.2 to 2 mA in 1 us | at most 90 mV | 42.2 mV | ss_3v0_105 |
| Start-up, EN to within 2% | at most 20 us | 11.5 us | ss_3v0_m40 |
| Bias start-up, EN to 90% of bias current | at most 5 us | 0.72 us | ss_3v0_105 |
| Ground current, 50 uA load | at most 400 uA | 131.0 uA | tt |
| Peak output, EN tied to VIN: ramps, dips, EN pulse | at most 1.32 V | 1.211 V | ss_3v0_105, dip to 0 and EN pulse |
| Peak output, EN tied to VIN: dips with 100 ns edges | at most 1.32 V | 1.207 V | ff_3v6_105 |
| Lowest output, dip to 2.5 V with 100 ns edges | at least 1.14 V | 1.191 V | ff_3v6_105 |
| Settling after VIN reaches 3.0 V or EN rises again | at most 50 us | 11.5 us | ss_3v0_m40 |
| Largest fall of VOUT before it first reaches 98%, 600 ohm | at most 10 mV | 0.70 mV | ss_3v0_m40 |
| Largest fall of VOUT in its climb, 24 kohm: start-up, EN pulse and VIN dip to 2.5 V at mid-climb | at most 10 mV | 1.94 mV | ff_3v6_m40 |
| Largest fall of VOUT in its climb after a short, 2 mA and 50 uA | at most 10 mV | 0 mV | every corner |
| Phase margin at soft-start states, VOUT 0.1 to 1.15 V | at least 45 deg | 62.7 deg | ff_3v6_105 |
| Gate of the bypass switch in regulation, 50 uA to 2 mA, 30 mismatch samples a corner | at most 0.6 V | 0.027 V | ss_3v0_105 |
| Lowest supply rejection, 100 kHz to 10 MHz, 2 mA and 50 uA | at least 30 dB | 36.6 dB | ss_3v0_m40, 50 uA |
| Integrated output noise, 10 kHz to 1 MHz, 50 uA | at most 80 uVrms | 58.2 uVrms | ss_3v0_105 |
| Limit onset, output 1% low on a slow load ramp | at least 2 mA | 3.38 mA | ss_3v0_m40 |
| Limit onset, mismatch mean less 3 sigma | at least 2 mA | 2.80 mA | ss_3v0_m40 |
| Current into a 1 ohm short, 2 mA and 50 uA | 3 to 8 mA | 3.74 to 7.10 mA | ss_3v0_m40 and ff_3v6_105 |
| Current into a 1 ohm short, 2 mA, mismatch mean less and plus 3 sigma | 3 to 8 mA | 3.11 to 7.82 mA | ss_3v0_m40 and ff_3v6_105 |
| Peak output after the short is released | at most 1.32 V | 1.2012 V | ff_3v6_105, 50 uA |
| Settling after a short or a 20 mA overload is released | at most 20 us | 5.92 us | ss_3v0_m40, 2 mA |
| Peak-to-peak output in limit, 100 ohm, from 5 us | at most 10 mV | 0.011 mV | ss_3v0_105 |
| Peak output after a 2 to 20 mA step of 10 us | at most 1.32 V | 1.2004 V | tt |
| Model phase margin against transistors, 2 mA | at most 5 deg | 0.91 deg | ss_3v0_m40 |
| Model output noise against the transistors, 2 mA | at most 10% | 0.04% | ff_3v6_105 |
| Model VOUT against the transistors, 2 mA | at most 2 mV | 0.91 mV | ff_3v6_105 |

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives these figures with their minimum, typical and maximum over the corners, the plots and the limits of use.

The rows on VIN ramps and dips, the falls of VOUT, the soft-start margin, the bypass gate in regulation, the supply rejection across 100 kHz to 10 MHz, the noise at 50 uA, the current limit and its recovery, and the model's noise and VOUT are the project's own, with their limits. The limit's mismatch rows run 30 samples at the corners that bound them, ss_3v0_m40 and ff_3v6_105. In the same run the crossover runs from 1.99 MHz (100 uA, ss_3v0_105) to 4.68 MHz (2 mA, ff_3v6_m40), and the undervoltage lock-out releases at 2.23 to 2.48 V and trips at 1.98 to 2.16 V of VIN over the five corners. The largest gate-source voltage is 3.60 V at ff_3v6_105 and ff_3v6_m40, on the enable logic, which swings from rail to rail by design. The follower that drives vq sees at most 2.20 V from gate to source and 3.17 V from gate to drain in the vin_ramp cases. During a 1 ohm short the IP draws 3.96 mA (ss_3v0_m40) to 7.51 mA (ff_3v6_105) from VIN, the short's current plus its own. The split of the ground current by block is in the datasheet.

The drawn blocks have configurations of their own (tt, ss_3v0_m40 and ff_3v6_105), whose runs in the same `make test` gave:

| Block | Area | Own row | Worst (extracted) |
|---|---|---|---|
| `ldo_ota` | 3,815 um2 (34.4 x 111.0 um) | DC gain from fb to the pass gate, at least 40 dB; unity-gain frequency, 3.6 to 7.9 MHz | 60.1 dB (ff_3v6_105); 6.39 to 6.42 MHz |
| `ldo_comp` | 13,200 um2 (142.4 x 92.7 um) | Rz gm2 at 100 uA and 2 mA, 12.3 to 26.3 | 14.3 (ff_3v6_105) to 16.0 (ss_3v0_m40) |
| `ldo_pass` | 14,783 um2 (116.4 x 127.0 um) | Current of each replica times its width ratio over the pass current, 2 mA, 0.95 to 1.05 | 1.000 at every corner |

The replica row of `ldo_pass` is a DC figure, and its extraction holds capacitance only, so it catches a replica drawn at the wrong width or wired to the wrong net, not a drop along the buses. The resistance of those buses is budgeted in `doc/design_review.rst` (0.22 ohm from the farthest pass finger to the VOUT port, and 0.79 ohm on vq, at the kit's highest sheet and via resistance).

The three drawn blocks cover 31,798 um2. The whole IP is estimated at about 0.047 mm2. This estimate adds the divider, the soft-start capacitor, the bias, the current limit and the enable logic, which are not drawn yet, and about 30% for wiring between blocks, and it is not a drawn figure. Layout pictures of the drawn blocks are in `doc/layout_ldo_ota.png`, `doc/layout_ldo_comp.png` and `doc/layout_ldo_pass.png`.

![ldo_pass layout](doc/layout_ldo_pass.png)

The corner crossings (fast MOS at 3.0 V and 105 C, the skewed processes, and slow MOS against fast passives and the reverse) are run by `make crossings` outside CI, and their table is in `doc/crossings.rst`.

## Loop model and planted faults

A Python model of the loop (`model/`) takes its figures from block simulations at each corner (the OTA into its real load, the pass device with its replica and Mz, the divider, and their `.noise`) and gives the phase margin, the output noise and the DC output. The `model` bench compares it at 2 mA with a whole-loop run of its own, under the rows above. The datasheet describes the model, and `doc/model_sweep.rst` compares it with the transistors at nine loads (`make records`).

Each planted fault is a patch applied by signoff to a copy of the project, and each must turn a passing item into a failing one:

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| `divider_tap_short` | `signoff/ldo.toml` | the lower end of the divider's bottom unit wired to fb | function_typical |
| `miller_cap_short_side` | `signoff/ldo.toml` | the two Cc cells drawn 50 um wide instead of 70 um, so Cc is about 7.4 pF | phase_margin (41.0 deg at ff_3v6_m40) |
| `limit_threshold_double_width` | `signoff/ldo.toml` | the current limit's threshold sink drawn at twice its width, so the limit sits near twice its value | short_current (14.0 mA at ff_3v6_105) |
| `ota_nfb_via_missing` | `signoff/ldo_ota.toml` | a missing via on nfb in the OTA layout | LVS |
| `pass_bypass_replica_on_vq` | `signoff/ldo_pass.toml` | the source of the bypass pull-up replica `xmr3` drawn on vq like the other replicas, instead of on nrep3 | LVS |

The sense replica of the limit is a finger of the drawn `ldo_pass`, whose extracted netlist the benches simulate, so a schematic slip there would not reach them, and a slip in its layout fails LVS before any bench. The limit's planted fault therefore sits on the threshold side, in the schematic of `ldo_limit`.

## Sign-off

You need the command `signoff`, the project's sign-off tool, on your PATH, with ngspice, KLayout, Magic and Netgen, and the IHP SG13G2 kit under `$PDK_ROOT`. For each configuration in `signoff/` it runs the benches at every corner, holds each figure to the limits, checks the drawn blocks with DRC, LVS and extraction, plants the listed faults, and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which also lists every part of the specification that is not built yet. In this revision `signoff/ldo.toml`, `signoff/ldo_ota.toml`, `signoff/ldo_comp.toml` and `signoff/ldo_pass.toml` end SIGNOFF PASS.

## Commands

Run the start-up bench at the typical corner and print its figures:

    make sim

Draw the three blocks, merge the pass array's fingers in its extraction, run the measurement tests and the project's own rule check, and then every sign-off configuration (this is what CI runs):

    make test

`make test` first installs the Python packages of `requirements.txt` (numpy, pytest, the klayout module and matplotlib) with pip (`make deps`), so it needs Python 3 with pip. It runs the four configurations side by side, the whole IP's on every core and each block's on two, with their logs in `build/logs/`. A whole run of this revision took 15.7 minutes on eight cores and about 72 CPU-minutes, and `doc/run_time.rst` gives the seconds of every bench at every corner in a clean-clone run of `.ci/run` (`python3 doc/run_time.py` after a run).

The benches of `signoff/ldo.toml` simulate `ldo_pass` from `build/merged/ldo_pass.spice`, its extraction with identical parallel fingers merged into one instance with m (`make merged`, which `make test` runs after `make layout`):

    make merged

The drawn blocks go to `build/gds/` (`make layout`). The project's own rule check measures two of the kit's layout rules, the substrate tie distance (LU.b) and the wide-metal spacing rules, on every drawn block (`make rulecheck`):

    python3 layout/rulecheck.py build/gds/ldo_ota.gds ldo_ota

It prints every violation with its place and the worst of each rule. It exits with 1 on a violation and with 2 when it cannot run, for example on a missing or unreadable file, a missing cell or a missing layer.

Run the corner crossings and write `doc/crossings.rst`, or render the layout pictures in `doc/`:

    make crossings
    make pictures

Draw the datasheet plots (`doc/datasheet_*.png`) from an existing run. You must first run `make signoff` or `signoff run signoff/ldo.toml`, since the target runs no simulation. The script also reads the folders of one-bench runs (`signoff sim signoff/ldo.toml BENCH --corner CORNER`), and `make plots RUN=FOLDER` points it at another run:

    make plots

Run the loop model against the transistors at nine loads from 50 uA to 2 mA at every corner, and write `doc/model_sweep.rst` (about one minute on eight cores, outside CI):

    make records

Run the regulation bench at the typical corner with 300 mismatch samples, four at a time, and write `doc/mismatch.rst` with the statistics and every sample that gave no figure (about 13 minutes on four cores, outside CI):

    make mismatch

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per leaf block, and `loudless_rail.spice` with `ldo_loop` and the IP top |
| `bench/` | ngspice testbenches, one per figure group |
| `measure/` | Python measurement scripts run after each bench |
| `model/` | the loop model, the command of the `model` bench that runs its block simulations, and the sweep over load |
| `layout/` | KLayout scripts that draw `ldo_ota`, `ldo_comp` and `ldo_pass` from the kit's PCells, the drawing primitives they share (`draw.py`), the merge of an extracted netlist's parallel fingers, and the project's own rule check |
| `crossings/` | the corner-crossing configuration, which CI does not run |
| `records/` | the configuration of the model sweep over load, which CI does not run |
| `tests/` | tests of the measurement scripts and of the top level, with their ngspice cases in `tests/cases/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet with its plots and the scripts that draw them, the design review table, a note for each design failure met on the way, the crossing, mismatch and run-time tables and the layout pictures |
