# loudless-rail datasheet

loudless-rail is a capless low-dropout regulator, delivered as hard IP in IHP SG13G2. It supplies 1.2 V from a 3.0 to 3.6 V rail to the VCO and charge pump of a SerDes clock PLL, for loads of 50 uA to 2 mA with 200 pF of decoupling on the load side. It is built for low output noise, since every microvolt on this rail becomes jitter in the PLL.

The loop is a two-stage Miller amplifier. A PMOS-input current-mirror OTA drives the gate of a PMOS pass device, and an rppd divider of ratio two closes the loop against the 0.6 V reference that you supply at VREF. The Miller capacitor runs in series with a triode PMOS whose resistance tracks 1/gm of the pass device, so the compensation zero follows the output pole over the whole load range. An adaptive tail current in the OTA raises the crossover at full load, which sets the supply rejection. A soft-start ramps the reference seen by the OTA after enable, and an undervoltage lock-out holds the pass device off until VIN is high enough for the loop to regulate.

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

| Block | Function |
|---|---|
| `ldo_enable` | EN input with a series rsil resistor, and the run logic in the VIN domain |
| `ldo_bias` | Beta-multiplier bias with start-up, and the undervoltage lock-out that gates `ok` |
| `ldo_softstart` | Soft-start capacitor charged from the bias, emptied while the IP is not running |
| `ldo_ota` | Error amplifier with fixed and adaptive tail, pulls the pass gate to VIN while not running (drawn) |
| `ldo_pass` | PMOS pass device with a three-diode clamp on its gate-source voltage |
| `ldo_comp` | Miller capacitor, tracking nulling PMOS with its replica, and the bypass used during the soft-start ramp (drawn) |
| `ldo_divider` | rppd feedback divider of ratio two |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | Input rail, 3.0 to 3.6 V |
| VOUT | output | Regulated 1.2 V, 50 uA to 2 mA, with 200 pF on the load side |
| VREF | input | 0.6 V reference from outside the IP, drives one MOS gate |
| EN | input | CMOS enable of the VIN domain. With EN low the IP draws leakage only |
| VSS | ground | Ground of the IP and of the load |

## Operating conditions

| Condition | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Input voltage VIN | 3.0 | 3.3 | 3.6 | V |
| Temperature | -40 | 27 | 105 | C |
| Load current | 0.05 | | 2 | mA |
| Load capacitance at VOUT | | 200 | | pF |
| Reference voltage VREF | | 0.6 | | V |
| EN high level | | VIN | | V |
| EN low level | | 0 | | V |

The five corners of the characterisation are tt (3.3 V, 27 C), ss_3v0_m40 and ss_3v0_105 (slow MOS and high passives at 3.0 V, -40 C and 105 C), and ff_3v6_105 and ff_3v6_m40 (fast MOS and low passives at 3.6 V, 105 C and -40 C).

## Electrical characteristics

Every figure in this table comes from transistors, with `ldo_ota` and `ldo_comp` simulated from their extracted layouts (wiring capacitance only) and the other blocks from their schematics with estimated wire loads. signoff labels these figures "schematic", since not every block is drawn. The loop model's own figures are in the section on the model.

The figures come from the sign-off run `signoff run signoff/ldo.toml` of this revision, whose bench folders are under `build/signoff/ldo/spec/`. The last column names the bench. The sign-off run measures the ground current at tt alone, so its minimum and maximum come from `signoff sim signoff/ldo.toml quiescent` at the five corners. The mismatch rows name their runs below the table. Typical is the tt corner, and minimum and maximum are taken over the five corners. The limits are the specification's, except those marked as the project's own.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Run |
|---|---|---|---|---|---|---|---|
| Output voltage | 50 uA | 1.2006 | 1.2009 | 1.2019 | V | 1.17 to 1.23 | regulation |
| Output voltage | 2 mA | 1.2001 | 1.2003 | 1.2003 | V | 1.17 to 1.23 | regulation |
| Output change, 50 uA to 2 mA | | -1.63 | -0.63 | -0.43 | mV | | regulation |
| Output voltage, mismatch mean less and plus 3 sigma | 50 uA, 30 samples a corner | 1.1916 | 1.2009 | 1.2112 | V | 1.17 to 1.23 | regulation, 30 samples |
| Output voltage, mismatch mean less and plus 3 sigma | 2 mA, 30 samples a corner | 1.1911 | 1.2003 | 1.2094 | V | 1.17 to 1.23 | regulation, 30 samples |
| Output voltage, mismatch mean less and plus 3 sigma | 50 uA, 300 samples, tt only | 1.1926 | 1.2009 | 1.2092 | V | 1.17 to 1.23 | make mismatch |
| Output voltage, mismatch mean less and plus 3 sigma | 2 mA, 300 samples, tt only | 1.1922 | 1.2003 | 1.2084 | V | 1.17 to 1.23 | make mismatch |
| Output after enable | 600 ohm load | 1.2001 | 1.2003 | 1.2003 | V | 1.17 to 1.23 | startup |
| Phase margin | 50 uA | 62.4 | 68.1 | 73.3 | deg | at least 50 (stretch 60) | stability |
| Phase margin | 2 mA | 72.6 | 77.0 | 80.1 | deg | at least 50 (stretch 60) | stability |
| Phase margin at soft-start states | VOUT 0.1 to 1.15 V, 600 ohm and 2 mA | 67.7 | 71.5 | | deg | at least 45 (project) | stability_ramp |
| Loop crossover | 50 uA | 1.97 | 2.44 | 3.04 | MHz | | stability |
| Loop crossover | 2 mA | 2.55 | 3.29 | 4.29 | MHz | | stability |
| Integrated output noise, 10 kHz to 1 MHz | 2 mA, VREF noiseless | 34.3 | 42.2 | 51.1 | uVrms | at most 150 (stretch 80) | noise |
| Output noise density | 2 mA, 100 kHz | 36.9 | 45.6 | 55.4 | nV/rtHz | | noise |
| Output noise density | 2 mA, 1 MHz | 32.5 | 39.7 | 47.3 | nV/rtHz | | noise |
| Supply rejection | 2 mA, 100 kHz | 28.1 | 30.4 | 32.8 | dB | at least 25 | psrr |
| Undershoot | 0.2 to 2 mA in 1 us | 14.7 | 20.6 | 29.0 | mV | at most 90 | load_step |
| Overshoot | 2 to 0.2 mA in 1 us | 15.2 | 21.8 | 31.1 | mV | | load_step |
| Start-up time, EN to within 2% | 600 ohm load | 5.93 | 8.26 | 11.5 | us | at most 20 | startup |
| Largest fall of VOUT before it first reaches 98% | 600 ohm load | 0.25 | 0.25 | 1.13 | mV | at most 10 (project) | startup |
| Bias start-up, EN to 90% of bias current | | 0.25 | 0.44 | 0.72 | us | at most 5 | bias |
| Ground current | 50 uA load | 103.0 | 124.6 | 154.9 | uA | at most 400 at tt | quiescent, five corners by signoff sim |
| Largest gate-source voltage | start-up, 600 ohm load | 3.01 | 3.31 | 3.60 | V | | startup |
| Undervoltage lock-out, rising VIN | 2 mA | 2.23 | 2.34 | 2.48 | V | | vin_ramp |
| Undervoltage lock-out, falling VIN | 2 mA | 1.98 | 2.06 | 2.16 | V | | vin_ramp |
| Peak output, EN tied to VIN, VIN ramps and dips with 1 us edges | 2 mA | 1.235 | 1.239 | 1.250 | V | at most 1.32 (project) | vin_ramp |
| Peak output, EN tied to VIN, VIN dips with 100 ns edges | 2 mA | 1.523 | 1.556 | 1.790 | V | at most 1.32 (project), unmet | vin_ramp |
| Settling after VIN reaches 3.0 V or EN rises again | 2 mA, every case above | 5.93 | 8.25 | 11.5 | us | at most 50 (project) | vin_ramp |
| Area of `ldo_ota` | drawn layout | | 3,278 | | um2 | | make layout |
| Area of `ldo_comp` | drawn layout | | 12,859 | | um2 | | make layout |
| Area of the whole IP | estimate | | 0.03 | | mm2 | | estimate |

The mismatch rows come from two runs of the regulation bench. The 30-sample rows come from the sign-off run itself, which draws 30 fixed-seed samples at each corner, and their minimum and maximum are the lowest mean less 3 sigma and the highest mean plus 3 sigma over the corners. The 300-sample rows are `make mismatch` at tt alone, whose full table, with the samples that gave no figure, is in [mismatch.rst](mismatch.rst). In the mismatch rows the typical column gives the mean at tt. The 300-sample run was made on the same circuit as the sign-off run. For the soft-start states the minimum is the lowest of the 44 states at any corner, and the typical value the lowest at tt.

The areas are the bounding boxes that `make layout` prints for the drawn blocks (34.38 x 95.35 um and 142.40 x 90.30 um). The whole-IP figure is an estimate, not a drawn figure. It adds to the two drawn blocks the pass device with its clamp, the divider, the soft-start capacitor, the bias, the enable logic and about 30% for wiring between blocks.

## Typical curves

Every plot is drawn by `doc/plot_datasheet.py` (`make plots`) from the sign-off run named above and the model sweep of `make records`, with the drawn core extracted. The layout pictures are drawn by `doc/plot_layout.py` (`make pictures`).

Loop gain and phase at 50 uA and 2 mA, at tt and at the corner with the lowest phase margin (stability run):

![Loop gain](datasheet_loop_gain.png)

Phase margin against load at every corner (stability run, solid), with the loop model's margin at nine loads (`make records`, dashed). The margin is lowest at the lightest load and at the fast corners, and the model stays within 1.6 deg below and 0.3 deg above the transistors.

![Phase margin against load](datasheet_phase_margin.png)

Output noise density at 2 mA and its integral from 10 kHz, at every corner (noise run). VREF is noiseless in this run.

![Output noise](datasheet_noise.png)

Supply rejection at 2 mA at every corner (psrr run):

![Supply rejection](datasheet_psrr.png)

Start-up from EN with a 600 ohm load at every corner (startup run):

![Start-up](datasheet_startup.png)

Load step from 0.2 to 2 mA and back with 1 us edges at every corner (load_step run). The lower panel shows the current added to the 0.2 mA of the bench's 6 kohm resistor.

![Load step](datasheet_load_step.png)

The drawn core, `ldo_ota` and `ldo_comp`:

![ldo_ota layout](layout_ldo_ota.png)

![ldo_comp layout](layout_ldo_comp.png)

## How to use it

### Reference

VREF drives one MOS gate, so it draws no DC current. The loop copies VREF to VOUT with a gain of two, and within the loop bandwidth the noise of your reference appears at VOUT doubled. A reference with 10 nV/rtHz of white noise adds 20 nV/rtHz at VOUT, or 20 uVrms from 10 kHz to 1 MHz, which adds in power to the 34 to 51 uVrms of the IP. Keep the density of your reference well below half of the IP's own output density in the table (about 20 nV/rtHz at 100 kHz) to avoid losing the noise figure. Any DC error of VREF also appears doubled at VOUT.

### Decoupling

The IP needs no capacitor of its own at VOUT. The loop is compensated inside the IP and has been characterised with the 200 pF of the load, so place that capacitance close to the load. Another value has not been simulated.

The supply rejection follows the loop gain. It is about 50 dB at 10 kHz, 28 dB or more at 100 kHz and 9 to 13 dB at 1 MHz, and it falls to about 0 dB between 6 and 9 MHz, where ripple on VIN reaches VOUT without attenuation. Filter VIN in that band if your supply carries ripple there.

### Enable

EN is a CMOS input of the VIN domain, with a series rsil resistor of about 300 ohm in front of the input gates. Drive it from 0 to VIN. With EN low, the bias, OTA, replica and soft-start carry no current and the pass gate is held at VIN. Taking EN low for 1 us or more empties the soft-start capacitor, so the next rise of EN starts softly again.

### Start-up

After EN rises the bias reaches 90% of its current within 0.72 us. The soft-start capacitor then charges from the bias, and the OTA follows the lower of VREF and the soft-start voltage, so VOUT ramps up without overshoot. With a 600 ohm load VOUT stays within 2% of its final value from at most 11.5 us after EN.

The undervoltage lock-out keeps the pass gate at VIN and the soft-start capacitor empty until VIN passes the rising threshold, so every start is soft whether EN or VIN rises last. You can tie EN to VIN.

## Limitations

### Gate stress at VIN of 3.6 V

The sg13_hv devices are rated for a gate-source voltage of at most 3.3 V at 27 C by the process specification. The enable logic and the switches of the IP swing from rail to rail by design, so up to the full VIN sits across their gates, and the startup run gives 3.60 V at ff_3v6_105 and ff_3v6_m40 (on `xmrunhn` in `ldo_enable`). This follows the kit's own hv I/O cells, which are characterised at 3.6 V. These devices use L of at least 0.5 um (PMOS) and 0.6 um (NMOS). The other gates are kept below 3.3 V by the clamps on the soft-start node and on the pass gate. The startup run names only the device with the largest value at each corner, so the other devices that see nearly the full VIN are not listed. Take this into account in your own reliability assessment if VIN stays near 3.6 V for long periods.

### Undervoltage lock-out

The lock-out thresholds are read on the internal `ok` node while VIN rises from 0 and falls back to 1.0 V in 300 us each, with a 2 mA load (vin_ramp run):

| Corner | Rising threshold (V) | Falling threshold (V) |
|---|---|---|
| tt | 2.344 | 2.063 |
| ss_3v0_m40 | 2.369 | 2.117 |
| ss_3v0_105 | 2.479 | 2.155 |
| ff_3v6_105 | 2.382 | 2.052 |
| ff_3v6_m40 | 2.229 | 1.978 |

Below the falling threshold the pass device is switched off, and above the rising threshold the output restarts through the soft-start. A dip that stays above the falling threshold rides through without a restart. In the same run VOUT was within 0.4 mV of 1.2 V at 2 mA 1 us before the lock-out tripped, at every corner, so the loop still regulates down to the falling threshold.

### Edge rate of VIN

The output is held for VIN edges of 1 us or slower. The vin_ramp run dips VIN for 10 us from 3.3 V to 1.0, 1.5, 2.0 and 2.5 V with 1 us edges, and the output then peaks at most at 1.250 V (ss_3v0_105). With 100 ns edges the same run gives 1.52 to 1.79 V, above the 1.32 V of the project's row. The highest value comes from the dip to 2.0 V at ff_3v6_m40, where the lock-out keeps the loop running. This row is unmet and recorded as out of reach after three attempts.

The cause lies in the loop itself. Cc holds the pass gate to VOUT, and only the pass device's own gate capacitance ties the gate to VIN. On a fast rise of VIN the pass device therefore sees the edge as extra gate-source voltage until the OTA lifts the gate, and on a fast fall it sees less. Scratch runs at ss_3v0_m40, made while the lock-out repairs were reviewed, gave 1.28 V with 500 ns edges and 1.34 V with 300 ns edges for the dip to 2.5 V. A scratch run of the schematic in the review of the feedforward pulled VOUT down to 0.66 V on a falling edge of 100 ns at 2 mA (ss_3v0_m40). A feedforward of the supply's edge to the pass gate held the rising edge at 2 mA, but it failed at 50 uA and cost about 13 uVrms of output noise, so it is not part of the IP.

If your VIN can step faster than about 1 V/us, filter it ahead of the IP. For example, 10 ohm and 100 nF give a time constant of 1 us and drop 20 mV at 2 mA. This filter has not been simulated with the IP.

## Loop model

The Python model in `model/` predicts the loop gain, the phase margin, the output noise and the DC output from a handful of small-signal figures. You can use it to see how the loop moves with load and corner without running the transistors, and `make records` runs it over load at every corner.

The model is a nodal description of the two-stage loop with four nodes: the pass gate, the nulling node between Cc and Mz, VOUT and the divider tap.

| Figure | Meaning | Taken from |
|---|---|---|
| gm1, p_ota | OTA transconductance, and one pole for its mirror and load nodes | `.ac` of the OTA into its real load, from the phase at 5 MHz |
| r1 | resistance at the pass gate | the same run, at 1 kHz |
| C1 | capacitance from the pass gate to ground | the same run, at 2 MHz, less the Miller branch and Cgd |
| gm2, Cgd | pass device transconductance and gate-drain capacitance | `.ac` of the pass device with its replica and Mz at the load current |
| r2, C2 | resistance and capacitance at VOUT, with the divider and the 200 pF load | the same run, with the gate held |
| Cc, Rz, Cz | Miller capacitor, Mz's resistance, nulling-node capacitance | the same run, with a test current into the nulling node |
| beta, r_fb, c_fb | divider ratio, its resistance at the tap, tap and OTA input capacitance | `.op` and `.ac` of the divider, and the OTA run |

The loop gain is found by breaking the loop at the OTA input, as the Tian probe does in the transistor benches. The output noise is the OTA's input-referred density, the divider's density at its tap and the pass device's drain current density, each from a `.noise` run of its block, carried to VOUT through the closed loop and integrated from 10 kHz to 1 MHz. The DC output is VREF plus the OTA's systematic offset (read where the gate equals the mirror's own node) plus the gate's move from that point to the load's gate voltage divided by gm1 r1, all divided by the divider ratio.

The `model` bench runs the block simulations at each corner through signoff, with the drawn core extracted, and compares the model at 2 mA with a whole-loop run of its own. Its log also gives the textbook estimates of the poles and the zero. At tt and 2 mA they put the output pole at 11.3 MHz and the zero of Cc and Mz at 10.6 MHz, so the zero cancels the output pole, with the crossover near beta gm1/Cc at 3.3 MHz and the pole left by Mz at 81 MHz (`signoff sim signoff/ldo.toml model --corner tt`).

The same sign-off run gave, at 2 mA:

| Corner | Phase margin, model (deg) | Phase margin, transistors (deg) | Difference (deg) | Noise, model (uVrms) | Noise difference (%) | VOUT, model (V) | VOUT difference (mV) |
|---|---|---|---|---|---|---|---|
| tt | 76.94 | 77.03 | 0.09 | 42.27 | 0.05 | 1.20027 | 0.008 |
| ss_3v0_m40 | 79.72 | 79.80 | 0.08 | 37.26 | 0.04 | 1.20012 | 0.003 |
| ss_3v0_105 | 79.83 | 80.10 | 0.27 | 51.13 | 0.08 | 1.20011 | 0.041 |
| ff_3v6_105 | 72.66 | 72.84 | 0.18 | 47.00 | 0.06 | 1.19990 | 0.345 |
| ff_3v6_m40 | 72.84 | 72.56 | 0.28 | 34.31 | 0.04 | 1.20034 | 0.005 |

The specification holds the phase-margin difference to at most 5 deg at every corner, and the project holds the noise difference to 10% and the VOUT difference to 2 mV.

Over load, the model gives a phase margin up to 1.6 deg below the transistors' at 50 uA, because it leaves out the adaptive tail's return path through the OTA's mirror (see `doc/model_sweep.rst` and `doc/failure-model-light-load.rst`). It is therefore slightly pessimistic where the margin is smallest.
