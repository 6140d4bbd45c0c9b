# loudless-rail datasheet

loudless-rail is a capless low-dropout regulator, delivered as hard IP in IHP SG13G2. It supplies 1.2 V from a 3.0 to 3.6 V rail to the VCO and charge pump of a SerDes clock PLL, for loads of 50 uA to 2 mA with 200 pF of decoupling on the load side. It is built for low output noise, since every microvolt on this rail becomes jitter in the PLL.

The loop is a two-stage Miller amplifier. A PMOS-input current-mirror OTA drives the gate of a PMOS pass device, and an rppd divider of ratio two closes the loop against the 0.6 V reference that you supply at VREF. The Miller capacitor runs in series with a triode PMOS whose resistance tracks 1/gm of the pass device, so the compensation zero follows the output pole over the whole load range. An adaptive tail current in the OTA raises the crossover at full load, which sets the supply rejection at 100 kHz. Above the crossover the pass device would pass VIN to VOUT, so its source sits on a quiet rail, vq, which an NMOS source follower drives from VIN with its gate on a 5 us RC filter. Ripple and fast edges of VIN reach vq only through the follower's gate-drain capacitance against the filter. A soft-start ramps the reference seen by the OTA after enable, and an undervoltage lock-out holds the pass device off until VIN passes the rising threshold. A current limit holds a short at VOUT to a few milliamps, and the output comes back from it through the soft-start.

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

| Block | Function |
|---|---|
| `ldo_enable` | EN input with a series rsil resistor, and the run logic in the VIN domain |
| `ldo_bias` | Beta-multiplier bias with start-up, and the undervoltage lock-out that gates `ok` |
| `ldo_softstart` | Soft-start capacitor charged from the bias, emptied while the IP is not running |
| `ldo_ota` | Error amplifier with fixed and adaptive tail, output mirror on vq, pulls the pass gate to vq while not running (drawn) |
| `ldo_pass` | PMOS pass array on vq with every replica as fingers at its ends, a three-diode clamp on its gate-source voltage, the NMOS follower that drives vq, its gate filter and brown-out clamp (drawn) |
| `ldo_comp` | Miller capacitor, tracking nulling PMOS with the mirror of its replica, and the bypass used during the soft-start ramp with its hold (drawn) |
| `ldo_divider` | rppd feedback divider of ratio two |
| `ldo_limit` | Current limit: the current of a replica in the pass array against a sink of 4.85 bias units, which lifts the pass gate above the limit and empties the soft-start capacitor |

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

Every figure in this table comes from transistors, with `ldo_ota`, `ldo_comp` and `ldo_pass` simulated from their extracted layouts (wiring capacitance only, with the identical parallel fingers of the pass array merged into one instance each) and the other blocks from their schematics with estimated wire loads. signoff labels these figures "schematic", since not every block is drawn. The loop model's own figures are in the section on the model.

The figures come from the sign-off run `signoff run signoff/ldo.toml` of this revision (in `make test`), whose bench folders are under `build/signoff/ldo/spec/`. The last column names the bench. The sign-off run measures the ground current at tt alone, so its minimum and maximum come from `signoff sim signoff/ldo.toml quiescent` at the five corners. The mismatch rows name their runs below the table. Typical is the tt corner, and minimum and maximum are taken over the five corners. The limits are the specification's, except those marked as the project's own.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Run |
|---|---|---|---|---|---|---|---|
| Output voltage | 50 uA | 1.2007 | 1.2009 | 1.2012 | V | 1.17 to 1.23 | regulation |
| Output voltage | 2 mA | 1.2003 | 1.2004 | 1.2004 | V | 1.17 to 1.23 | regulation |
| Output change, 50 uA to 2 mA | | -0.91 | -0.44 | -0.33 | mV | | regulation |
| Output voltage, mismatch mean less and plus 3 sigma | 50 uA, 30 samples a corner | 1.1943 | 1.2011 | 1.2083 | V | 1.17 to 1.23 | regulation, 30 samples |
| Output voltage, mismatch mean less and plus 3 sigma | 2 mA, 30 samples a corner | 1.1938 | 1.2007 | 1.2074 | V | 1.17 to 1.23 | regulation, 30 samples |
| Output voltage, mismatch mean less and plus 3 sigma | 50 uA, 300 samples, tt only | 1.1921 | 1.2007 | 1.2094 | V | 1.17 to 1.23 | make mismatch |
| Output voltage, mismatch mean less and plus 3 sigma | 2 mA, 300 samples, tt only | 1.1919 | 1.2003 | 1.2087 | V | 1.17 to 1.23 | make mismatch |
| Output after enable | 600 ohm load | 1.2002 | 1.2004 | 1.2004 | V | 1.17 to 1.23 | startup |
| Phase margin | 50 uA | 63.3 | 67.9 | 71.8 | deg | at least 50 (stretch 60) | stability |
| Phase margin | 2 mA | 69.7 | 74.9 | 78.6 | deg | at least 50 (stretch 60) | stability |
| Phase margin at soft-start states | VOUT 0.1 to 1.15 V, 600 ohm and 2 mA | 62.7 | 71.5 | | deg | at least 45 (project) | stability_ramp |
| Loop crossover | 50 uA | 2.01 | 2.44 | 2.98 | MHz | | stability |
| Loop crossover | 2 mA | 2.83 | 3.64 | 4.68 | MHz | | stability |
| Integrated output noise, 10 kHz to 1 MHz | 2 mA, VREF noiseless | 33.1 | 40.7 | 49.2 | uVrms | at most 150 (stretch 80) | noise |
| Integrated output noise, 10 kHz to 1 MHz | 50 uA, VREF noiseless | 39.1 | 48.3 | 58.2 | uVrms | at most 80 (project) | noise |
| Output noise density | 2 mA, 100 kHz | 35.7 | 44.0 | 53.5 | nV/rtHz | | noise |
| Output noise density | 2 mA, 1 MHz | 31.3 | 38.3 | 45.7 | nV/rtHz | | noise |
| Supply rejection | 2 mA, 100 kHz | 42.2 | 42.9 | 43.5 | dB | at least 25 | psrr |
| Supply rejection, lowest from 100 kHz to 10 MHz | 2 mA | 39.2 | 40.8 | 41.9 | dB | at least 30 (project) | psrr |
| Supply rejection, lowest from 100 kHz to 10 MHz | 50 uA | 36.6 | 37.4 | 37.8 | dB | at least 30 (project) | psrr |
| Undershoot | 0.2 to 2 mA in 1 us | 21.2 | 29.9 | 42.2 | mV | at most 90 | load_step |
| Overshoot | 2 to 0.2 mA in 1 us | 22.8 | 32.9 | 47.3 | mV | | load_step |
| Start-up time, EN to within 2% | 600 ohm load | 5.95 | 8.29 | 11.5 | us | at most 20 | startup |
| Largest fall of VOUT before it first reaches 98% | 600 ohm load | 0.26 | 0.36 | 0.70 | mV | at most 10 (project) | startup |
| Largest fall of VOUT in its climb | 24 kohm: start-up, EN low for 1 us and VIN dip to 2.5 V at mid-climb | 0.46 | 0.57 | 1.94 | mV | at most 10 (project) | climb |
| Largest fall of VOUT in its climb after a 1 ohm short | 2 mA and 50 uA | 0 | 0 | 0 | mV | at most 10 (project) | overload |
| Bias start-up, EN to 90% of bias current | | 0.25 | 0.44 | 0.72 | us | at most 5 | bias |
| Ground current | 50 uA load | 108.3 | 131.0 | 163.0 | uA | at most 400 at tt | quiescent, five corners by signoff sim |
| Largest gate-source voltage | start-up, 600 ohm load | 3.01 | 3.31 | 3.60 | V | | startup |
| Undervoltage lock-out, rising VIN | 2 mA | 2.23 | 2.34 | 2.48 | V | | vin_ramp |
| Undervoltage lock-out, falling VIN | 2 mA | 1.98 | 2.06 | 2.16 | V | | vin_ramp |
| Peak output, EN tied to VIN, VIN ramps and dips with 1 us edges | 2 mA | 1.205 | 1.206 | 1.211 | V | at most 1.32 (project) | vin_ramp |
| Peak output, EN tied to VIN, VIN dips with 100 ns edges | 2 mA | 1.205 | 1.206 | 1.207 | V | at most 1.32 (project) | vin_ramp |
| Lowest output, VIN dips from 3.3 to 2.5 V with 100 ns edges | 2 mA | 1.191 | 1.193 | 1.193 | V | at least 1.14 (project) | vin_ramp |
| Settling after VIN reaches 3.0 V or EN rises again | 2 mA, every case above | 5.95 | 8.28 | 11.5 | us | at most 50 (project) | vin_ramp |
| Follower gate-source voltage, largest | 2 mA, every vin_ramp case | 1.68 | 1.93 | 2.20 | V | | vin_ramp |
| Follower gate-drain voltage, largest | 2 mA, every vin_ramp case, dips with 100 ns edges from 3.3 V | 3.10 | 3.14 | 3.17 | V | | vin_ramp |
| Current into a 1 ohm short | 2 mA and 50 uA | 3.74 | 5.09 | 7.10 | mA | 3 to 8 (project) | overload |
| Current into a 1 ohm short, mismatch mean less and plus 3 sigma | 2 mA, 30 samples at ss_3v0_m40 and ff_3v6_105 | 3.11 | | 7.82 | mA | 3 to 8 (project) | limit_mismatch, 30 samples |
| Input current during a 1 ohm short | 2 mA and 50 uA | 3.96 | 5.39 | 7.51 | mA | | overload |
| Limit onset, output 1% low | load ramped from 2 to 20 mA in 100 us | 3.38 | 4.66 | 6.53 | mA | at least 2 (project) | overload |
| Limit onset, mismatch mean less 3 sigma | 30 samples at ss_3v0_m40 | 2.80 | | | mA | at least 2 (project) | limit_mismatch, 30 samples |
| Peak output after a short or a 20 mA overload is released | short at 2 mA and 50 uA, 20 mA step | 1.2007 | 1.2009 | 1.2012 | V | at most 1.32 (project) | overload |
| Settling after the release | short at 2 mA and 50 uA, 20 mA step | 2.80 | 4.12 | 5.92 | us | at most 20 (project) | overload |
| Peak-to-peak output in limit, from 5 us | 100 ohm added to 2 mA | 0.001 | 0.003 | 0.011 | mV | at most 10 (project) | overload |
| Headroom at VIN of 3.0 V, vq less VOUT | 2 mA, ss_3v0_m40 | 0.55 | | | V | | psrr operating point |
| Area of `ldo_ota` | drawn layout | | 3,815 | | um2 | | make layout |
| Area of `ldo_comp` | drawn layout | | 13,200 | | um2 | | make layout |
| Area of `ldo_pass` | drawn layout | | 14,783 | | um2 | | make layout |
| Area of the whole IP | estimate | | 0.047 | | mm2 | | estimate |

The mismatch rows come from two runs of the regulation bench. The 30-sample rows come from the sign-off run itself, which draws 30 fixed-seed samples at each corner, and their minimum and maximum are the lowest mean less 3 sigma and the highest mean plus 3 sigma over the corners. The 300-sample rows are `make mismatch` at tt alone, whose full table, with the samples that gave no figure, is in [mismatch.rst](mismatch.rst). In the mismatch rows the typical column gives the mean at tt. The 300-sample run was made on the same circuit as the sign-off run. For the soft-start states the minimum is the lowest of the 44 states at any corner, and the typical value the lowest at tt.

For the vin_ramp rows the value at each corner is the worst over the cases of that row, and the minimum and maximum are taken over those per-corner values. The headroom row is read from the operating point of the psrr bench at 2 mA, where vq sits at 1.746 V at ss_3v0_m40 and VOUT at 1.200 V.

The ground current at tt with 50 uA splits as follows. The figures come from a scratch transient at tt with a 0 V source in the VIN and vq pin of each block, averaged from 30 to 40 us, made on the revision before the replicas of the pass device moved into `ldo_pass`, whose total was 131.3 uA. In this revision the replicas' currents flow in `ldo_pass` and are counted with the block that reads them, and the total is 131.0 uA. Of the pass device's 103 uA, 50 uA goes to the load.

| Where | Current (uA) |
|---|---|
| Feedback divider, through the pass device | 52.5 |
| `ldo_ota` from vq (output mirror and the tail's sense replica) | 45.8 |
| `ldo_bias` | 13.0 |
| `ldo_ota` from VIN (fixed tail and fold) | 12.1 |
| `ldo_limit` (one bias unit for its threshold, and its sense replica on vq) | 4.5 |
| `ldo_comp` (replicas on vq and the bypass drive) | 2.3 |
| `ldo_softstart`, `ldo_enable`, clamp and filter | 1.1 |
| Total | 131.3 |

The areas are the bounding boxes that `make layout` prints for the drawn blocks (34.38 x 110.95 um, 142.40 x 92.70 um and 116.40 x 127.00 um). The whole-IP figure is an estimate, not a drawn figure. It adds to the three drawn blocks the divider, the soft-start capacitor, the bias, the current limit, the enable logic and about 30% for wiring between blocks.

## Typical curves

Every plot is drawn by `doc/plot_datasheet.py` (`make plots`) from the sign-off run named above and the model sweep of `make records`, with the three drawn blocks extracted. The layout pictures are drawn by `doc/plot_layout.py` (`make pictures`).

Loop gain and phase at 50 uA and 2 mA, at tt and at the corner with the lowest phase margin (stability run):

![Loop gain](datasheet_loop_gain.png)

Phase margin against load at every corner (stability run, solid), with the loop model's margin at nine loads (`make records`, dashed). The margin is lowest at the lightest load and at the fast corners, and the model stays within 0.89 deg below and 0.91 deg above the transistors.

![Phase margin against load](datasheet_phase_margin.png)

Output noise density at 2 mA and its integral from 10 kHz, at every corner (noise run). VREF is noiseless in this run.

![Output noise](datasheet_noise.png)

Supply rejection from 1 kHz to 100 MHz at 2 mA and at 50 uA, at every corner (psrr run). The dashed line is the project's 30 dB from 100 kHz to 10 MHz.

![Supply rejection](datasheet_psrr.png)

VIN dipping from 3.3 to 2.5 V for 10 us with 100 ns edges, 2 mA load, at every corner (vin_ramp run, case fast2v5). The time runs from 2 us before the falling edge to 18 us after it, so VOUT is shown at both edges.

![VIN edges](datasheet_vin_edges.png)

Start-up from EN with a 600 ohm load at every corner (startup run):

![Start-up](datasheet_startup.png)

Load step from 0.2 to 2 mA and back with 1 us edges at every corner (load_step run). The lower panel shows the current added to the 0.2 mA of the bench's 6 kohm resistor.

![Load step](datasheet_load_step.png)

The drawn blocks, `ldo_ota`, `ldo_comp` and `ldo_pass`:

![ldo_ota layout](layout_ldo_ota.png)

![ldo_comp layout](layout_ldo_comp.png)

![ldo_pass layout](layout_ldo_pass.png)

## How to use it

### Reference

VREF drives one MOS gate, so it draws no DC current. The loop copies VREF to VOUT with a gain of two, and within the loop bandwidth the noise of your reference appears at VOUT doubled. A reference with 10 nV/rtHz of white noise adds 20 nV/rtHz at VOUT, or 20 uVrms from 10 kHz to 1 MHz, which adds in power to the 33 to 49 uVrms of the IP at 2 mA. Keep the density of your reference well below half of the IP's own output density in the table (about 20 nV/rtHz at 100 kHz) to avoid losing the noise figure. Any DC error of VREF also appears doubled at VOUT.

### Decoupling

The IP needs no capacitor of its own at VOUT. The loop is compensated inside the IP and has been characterised with the 200 pF of the load, so place that capacitance close to the load. Another value has not been simulated.

Ripple on VIN reaches VOUT through two paths in series. The follower passes it to vq only through its gate-drain capacitance against the 10 pF filter, and the loop and the pass device attenuate what is left on vq. The psrr run gives at least 39.2 dB at 2 mA and 36.6 dB at 50 uA anywhere from 100 kHz to 10 MHz, and 41 dB or more at 20 MHz, at every corner. The lowest points lie between 0.3 and 5.0 MHz. You do not need to filter VIN for the IP.

### Enable

EN is a CMOS input of the VIN domain, with a series rsil resistor of about 300 ohm in front of the input gates. Drive it from 0 to VIN. With EN low, the bias, OTA, replica and soft-start carry no current and the pass gate is held at vq, the source of the pass device. Taking EN low for 1 us or more empties the soft-start capacitor, so the next rise of EN starts softly again.

### Start-up

After EN rises the bias reaches 90% of its current within 0.72 us. The soft-start capacitor then charges from the bias, and the OTA follows the lower of VREF and the soft-start voltage, so VOUT ramps up without overshoot. With a 600 ohm load VOUT stays within 2% of its final value from at most 11.5 us after EN. With 24 kohm VOUT climbs with no fall of more than 2 mV, also when EN is driven low for 1 us or VIN dips to 2.5 V for 10 us halfway up (climb run).

The undervoltage lock-out keeps the pass gate at vq and the soft-start capacitor empty until VIN passes the rising threshold, so every start is soft whether EN or VIN rises last. You can tie EN to VIN.

## Current limit

The output current is limited to 3.7 to 7.1 mA over the corners, and to 3.1 to 7.8 mA with mismatch, so a short at VOUT draws a few times the rated load and not the 89 to 147 mA that the pass device can deliver. A replica of the pass device, one of its 250 fingers, senses the current on vq against a sink of 4.85 bias units. Above that threshold the limit lifts the pass gate, and a copy of the excess empties the soft-start capacitor, so the OTA comes out of saturation and the limit settles at its threshold. When the short or the overload goes, VOUT returns through the soft-start ramp, as at start-up, and does not overshoot.

The figures come from the overload bench of the sign-off run named above, with the drawn blocks extracted and `ldo_limit` from its schematic. The short is a 1 ohm load switched on for 10 us with 10 ns edges. The current into it is averaged from 1 us after it closes. The 200 pF empties within nanoseconds, and the first microsecond, in which the limit settles, averages 3.9 to 7.6 mA from 50 ns on. The mismatch figures come from 30 samples of a short deck of its own (`limit_mismatch`) at ss_3v0_m40 and ff_3v6_105, which bound the limit, and give mean less and plus three sigma. The limit onset is the whole load current at which VOUT has fallen 1% while 66.7 ohm is brought in over 100 us on top of the 2 mA load.

| Corner | Short, 2 mA (mA) | Short, 50 uA (mA) | Onset at 1.2 V (mA) | In limit, 100 ohm (mA) | Settling after release (us) |
|---|---|---|---|---|---|
| tt | 5.08 | 5.09 | 4.66 | 4.17 | 4.12 |
| ss_3v0_m40 | 3.74 | 3.74 | 3.38 | 3.06 | 5.92 |
| ss_3v0_105 | 5.45 | 5.46 | 4.86 | 4.47 | 4.42 |
| ff_3v6_105 | 7.09 | 7.10 | 6.53 | 5.80 | 2.80 |
| ff_3v6_m40 | 4.95 | 4.96 | 4.54 | 4.05 | 3.72 |

The settling column is for the short at 2 mA. The limit follows the bias current, which is lowest at ss_3v0_m40 and highest at ff_3v6_105. It sits lower at 1.2 V than in a short, since the replica's drain voltage is then higher than the pass device's. In limit with 100 ohm the output holds at 0.31 to 0.58 V with at most 0.011 mV peak to peak from 5 us after the load is applied, in a run with a 2 ns time step, so the second loop that the limit closes around the pass device leaves no ring. After the short and after a 10 us step from 2 to 20 mA with 100 ns edges, VOUT rises no higher than its final value, at most 1.2012 V, and stays within 2% of it from at most 5.92 us after the release. During the short the IP draws 3.96 to 7.51 mA from VIN, the short's current and its own.

Over the short case the limit's own devices see at most 1.54 V from gate to source (`xmpulld`, as the short closes). Its reference mirror `xmrefp` sees up to 3.59 V from gate to drain at ff_3v6_105 while the bias starts, as every PMOS mirror of pbias does, since pbias sits at VIN until the bias runs. The limit is not rated for VIN below 3.0 V. In a dip of VIN to 2.0 V that keeps the lock-out on, the pass device goes into dropout while its replica stays saturated, so the limit acts at 2 mA (see "Edge rate of VIN").

Within about 100 ns of the release VOUT jumps to 0.3 to 0.6 V, and then sags by up to about 0.2 V while the soft-start, which the limit emptied, catches up with it. From half of its final value on, VOUT climbs back through the soft-start without a fall at both loads (`recovery_fall`, 0 at every corner). A latch holds the bypass of the Miller capacitor closed from the moment it closes until Mz has its drive, so at 50 uA it no longer opens and closes at about 5 MHz on the way up, as it did before the latch (a staircase with falls of up to 37.8 mV at ss_3v0_m40).

Short at VOUT with a 2 mA load, and its release, at every corner (overload run):

![Short and release](datasheet_short.png)

With 24 kohm and 200 pF, the start-up from EN and the climb after a 1 ohm short is released, at every corner (climb and overload runs):

![Start-up and release at 50 uA](datasheet_light_climb.png)

## Limitations

### Gate stress at VIN of 3.6 V

The sg13_hv devices are rated for a gate-source voltage of at most 3.3 V at 27 C by the process specification. The enable logic and the switches of the IP swing from rail to rail by design, so up to the full VIN sits across their gates, and the startup run gives 3.60 V at ff_3v6_105 and ff_3v6_m40 (on `xmrunhn` in `ldo_enable`). This follows the kit's own hv I/O cells, which are characterised at 3.6 V. These devices use L of at least 0.5 um (PMOS) and 0.6 um (NMOS). The other gates are kept below 3.3 V by the clamps on the soft-start node and on the pass gate, with one exception set by the edge rate of VIN. The follower's gate trails VIN through its 5 us filter, so a fast rise of VIN appears across its gate and drain. The vin_ramp run, with the drawn blocks extracted, gives at most 3.17 V (ff_3v6_105), both when VIN returns from 0 to 3.3 V in 100 ns and when it rises from 0 to 3.6 V in 1 us. A return from 0 to 3.6 V in 100 ns takes this device above 3.3 V. The startup run names only the device with the largest value at each corner, so the other devices that see nearly the full VIN are not listed. Take this into account in your own reliability assessment if VIN stays near 3.6 V for long periods.

### Undervoltage lock-out

The lock-out thresholds are read on the internal `ok` node while VIN rises from 0 and falls back to 1.0 V in 300 us each, with a 2 mA load (vin_ramp run):

| Corner | Rising threshold (V) | Falling threshold (V) |
|---|---|---|
| tt | 2.344 | 2.063 |
| ss_3v0_m40 | 2.369 | 2.117 |
| ss_3v0_105 | 2.479 | 2.155 |
| ff_3v6_105 | 2.382 | 2.052 |
| ff_3v6_m40 | 2.229 | 1.978 |

Below the falling threshold the pass device is switched off, and above the rising threshold the output restarts through the soft-start. A dip that stays above the falling threshold rides through without a restart, but not in regulation. At 2 mA the pass device leaves regulation well above the falling threshold, and VOUT falls with VIN (VOUT 1 us before the trip is 0.98 to 1.06 V in the vin_ramp run, drawn blocks extracted).

### Edge rate of VIN

The vin_ramp run dips VIN for 10 us from 3.3 V to 2.5, 2.0, 1.5, 1.0 and 0 V with edges of 1 us and of 100 ns, at 2 mA and every corner. With 100 ns edges the output peaks at most at 1.207 V (ff_3v6_105), and in the dip to 2.5 V it falls no lower than 1.190 V (ff_3v6_105). With 1 us edges, and in the ramps and the EN pulse, the highest peak is 1.212 V (ss_3v0_105), in the restart after the dip to 0. The follower's filter keeps the edge off vq, and the loop follows the slower sag of vq while the filter discharges. In a 10 us dip to 2.5 V that sag leaves 0.25 to 0.29 V across the pass device at 2 mA by the end of the dip (read from the waves of the run before the current limit, at tt, ss_3v0_m40 and ff_3v6_m40), so a longer dip at this depth can take the pass device out of saturation, and VOUT then falls. Dips longer than 10 us have not been simulated.

Dips to 2.0 V and below cross the lock-out's falling threshold at most corners, and the output then restarts through the soft-start, as described above. At ff_3v6_m40 the dip to 2.0 V keeps the lock-out on. vq then sags to about 1.08 V and the pass device goes into dropout, while its replica in the current limit stays saturated and reads more than the pass current. The limit then acts at 2 mA and pulls ss down to about 0.53 V. A scratch run of this dip on the schematic gave a lowest VOUT of 1.025 V and a peak of 1.207 V on the way back, against 1.045 V and 1.235 V in the sign-off run before the limit.

## Loop model

The Python model in `model/` predicts the loop gain, the phase margin, the output noise and the DC output from a handful of small-signal figures. You can use it to see how the loop moves with load and corner without running the transistors, and `make records` runs it over load at every corner.

The model is a nodal description of the two-stage loop with five nodes: the pass gate, the nulling node between Cc and Mz, VOUT, the divider tap and vq, the pass device's source. The follower holds vq with a conductance g_q, so the loop sees the pass device's gm2 degenerated to gm2 g_q / (g_q + gm2). The model keeps the pass device's output conductance to ground rather than to vq, has no branch from the gate to vq, and leaves out the OTA's output mirror on vq. These terms are small against g_q at the loop's frequencies, but they carry VIN ripple and vq noise, so do not use the model for supply rejection. It also leaves out `ldo_limit`, which is off up to the limit and adds an estimated 30 fF to the gate.

| Figure | Meaning | Taken from |
|---|---|---|
| gm1, p_ota | OTA transconductance, and one pole for its mirror and load nodes | `.ac` of the OTA into its real load, from the phase at 5 MHz |
| r1 | resistance at the pass gate | the same run, at 1 kHz |
| C1 | capacitance from the pass gate to ground | the same run, at 2 MHz, less the Miller branch and Cgd |
| gm2, Cgd | pass device transconductance and gate-drain capacitance | `.ac` of the pass device with its replica and Mz at the load current |
| g_q, c_q | conductance (the follower's gm + gmb, less the replicas' draw) and capacitance holding vq | the same run, from how far vq follows the gate above the filter's corner and from vq's admittance at high frequency |
| r2, C2 | resistance and capacitance at VOUT, with the divider and the 200 pF load | the same run, with the gate held |
| Cc, Rz, Cz | Miller capacitor, Mz's resistance, nulling-node capacitance | the same run, with a test current into the nulling node |
| beta, r_fb, c_fb | divider ratio, its resistance at the tap, tap and OTA input capacitance | `.op` and `.ac` of the divider, and the OTA run |

The loop gain is found by breaking the loop at the OTA input, as the Tian probe does in the transistor benches. The output noise is the OTA's input-referred density, the divider's density at its tap and the pass device's drain current density, each from a `.noise` run of its block, carried to VOUT through the closed loop and integrated from 10 kHz to 1 MHz. The DC output is VREF plus the OTA's systematic offset (read where the gate equals the mirror's own node) plus the gate's move from that point to the load's gate voltage divided by gm1 r1, all divided by the divider ratio.

The `model` bench runs the block simulations at each corner through signoff, with the drawn blocks extracted, and compares the model at 2 mA with a whole-loop run of its own. Its log also gives the textbook estimates of the poles and the zero. At tt and 2 mA they put the output pole at 7.2 MHz and the zero of Cc and Mz at 7.1 MHz, so the zero cancels the output pole, with the crossover near beta gm1/Cc at 3.6 MHz and the pole left by Mz at 175 MHz (the `model` bench of the sign-off run at tt).

The same sign-off run gave, at 2 mA:

| Corner | Phase margin, model (deg) | Phase margin, transistors (deg) | Difference (deg) | Noise, model (uVrms) | Noise difference (%) | VOUT, model (V) | VOUT difference (mV) |
|---|---|---|---|---|---|---|---|
| tt | 75.39 | 74.90 | 0.50 | 40.71 | 0.02 | 1.20024 | 0.184 |
| ss_3v0_m40 | 79.54 | 78.62 | 0.91 | 35.81 | 0.01 | 1.20019 | 0.098 |
| ss_3v0_105 | 79.46 | 78.59 | 0.86 | 49.23 | 0.03 | 1.20009 | 0.333 |
| ff_3v6_105 | 70.18 | 69.83 | 0.35 | 45.52 | 0.04 | 1.19934 | 0.908 |
| ff_3v6_m40 | 70.39 | 69.67 | 0.72 | 33.09 | 0.03 | 1.20022 | 0.154 |

The specification holds the phase-margin difference to at most 5 deg at every corner, and the project holds the noise difference to 10% and the VOUT difference to 2 mV.

Over load (`make records`), the model gives a phase margin from 0.89 deg below the transistors' (200 uA) to 0.91 deg above them (2 mA), and its noise lies within 0.21% of theirs (see `doc/model_sweep.rst`). The pass device's gate-drain capacitance, read from the drain side, comes out negative on 5 um fingers, and the model takes it with its sign (`doc/failure-model-cgd-sign.rst`).
