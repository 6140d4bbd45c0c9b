# loudless-rail

loudless-rail is a capless low-dropout regulator, delivered as hard IP in IHP SG13G2. It supplies 1.2 V from a 3.0 to 3.6 V rail to the VCO and charge pump of a SerDes clock PLL, for loads of 50 uA to 2 mA with 200 pF of decoupling on the load side. Its main figure is integrated output noise from 10 kHz to 1 MHz, because every microvolt on this rail becomes jitter.

The loop is a two-stage Miller amplifier. A PMOS-input current-mirror OTA drives the gate of a PMOS pass device, and an rppd divider of ratio two closes the loop against a 0.6 V reference from outside the IP. The Miller capacitor Cc runs in series with a triode PMOS (Mz) whose gate voltage is copied from a diode (M10) fed by a scaled replica of the pass device at its current density. Mz therefore conducts like a scaled copy of the pass device, so its resistance tracks 1/gm2 and the compensation zero follows the output pole from 50 uA to 2 mA. A second replica adds OTA tail current in proportion to the load, which raises the crossover, and with it the supply rejection, at full load.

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
                                  │           ldo_comp        ldo_pass─┘
                                  │      (Cc, Mz, Mr, M10)       │
                                  │                              │
                                  └──────── VOUT ────────────────┴──> load
                                              │
                                         ldo_divider ──fb──> ldo_ota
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

Every figure below comes from the run `signoff run signoff/ldo.toml` of this revision, on the schematic netlists with estimated wire loads (no layout is drawn yet). The run writes them to `build/signoff/ldo/spec/table.md`. Worst is over the five corners of the specification (tt; ss at 3.0 V, -40 C and 105 C; ff at 3.6 V, -40 C and 105 C) and, where stated, over 30 mismatch samples at each corner.

| Figure | Limit | Worst (schematic) | Where |
|---|---|---|---|
| Output after enable, 2 mA | 1.17 to 1.23 V | 1.2005 V | ff_3v6_105 |
| Phase margin, 50 uA to 2 mA | at least 50 deg (stretch 60) | 63.9 deg | ff_3v6_105, 50 uA |
| Integrated output noise, 10 kHz to 1 MHz, 2 mA | at most 150 uVrms (stretch 80) | 47.4 uVrms | ss_3v0_105 |
| Output voltage, 50 uA to 2 mA | 1.17 to 1.23 V | 1.2022 V | ff_3v6_105 |
| Output voltage, mismatch mean plus and minus 3 sigma, 50 uA | 1.17 to 1.23 V | 1.1919 to 1.2110 V | ff_3v6_105 (high end) |
| Output voltage, mismatch mean plus and minus 3 sigma, 2 mA | 1.17 to 1.23 V | 1.1919 to 1.2092 V | ff_3v6_105 (high end) |
| Supply rejection at 100 kHz, 2 mA | at least 25 dB | 28.3 dB | ss_3v0_105 |
| Undershoot, 0.2 to 2 mA in 1 us | at most 90 mV | 30.3 mV | ss_3v0_105 |
| Start-up, EN to within 2% | at most 20 us | 6.72 us | ss_3v0_m40 |
| Bias start-up, EN to 90% of bias current | at most 5 us | 0.72 us | ss_3v0_105 |
| Ground current, 50 uA load | at most 400 uA | 121.8 uA | tt |
| Peak output, EN tied to VIN, VIN ramps and dip | at most 1.32 V | 1.284 V | ff_3v6_105, 1 ms ramp |
| Settling after VIN reaches 3.0 V | at most 50 us | 6.49 us | ss_3v0_m40, 10 us dip |
| Model phase margin against transistors, 2 mA | at most 5 deg | not built | |

The last two output rows and their limits are the project's own. The crossover runs from 1.5 MHz (50 uA, ss_3v0_105) to 4.3 MHz (2 mA, ff_3v6_m40) in the same run.

## Sign-off

You need the command `signoff`, the project's sign-off tool, on your PATH, with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. It runs every bench in `bench/` at every corner, holds each figure to the locked limits in `signoff/ldo.limits.toml`, and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which also lists every part of the specification that is not built yet. The current revision ends SIGNOFF OPEN.

## Commands

Run the start-up bench at the typical corner and print its figures:

    make sim

Run the measurement tests and then the whole sign-off (this is what CI runs):

    make test

`make test` needs Python 3 with numpy, pytest and the klayout module (`pip install -r requirements.txt`). A whole sign-off takes about a minute on eight cores.

Draw the error amplifier and check it against two of the kit's layout rules, the substrate tie distance (LU.b) and the wide-metal spacing rules:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ldo_ota.py
    python3 layout/rulecheck.py build/gds/ldo_ota.gds ldo_ota

The rule check prints every violation with its place and the worst of each rule. It exits with 1 on a violation and with 2 when it cannot run, for example on a missing or unreadable file, a missing cell or a missing layer.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per leaf block, and `loudless_rail.spice` with `ldo_loop` and the IP top |
| `bench/` | ngspice testbenches, one per figure group |
| `measure/` | Python measurement scripts run after each bench |
| `layout/` | KLayout scripts that draw the drawn blocks from the kit's PCells, and the project's own rule check |
| `tests/` | tests of the measurement scripts and of the top level, with their ngspice cases in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and a note for each design failure met on the way |
