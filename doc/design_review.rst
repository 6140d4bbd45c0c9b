Design review
=============

The architecture was reviewed before design work by reviewers who had only the
requirements and the architecture, and again later in a second reading. Each
row below is a fault they showed with a concrete case, the fix that went into
the design, and the test or run that now covers it. No limit of the
specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Supply rejection at 100 kHz and 2 mA is about 20 log(fc/f). A crossover
       of 0.7 to 1.5 MHz gives 17 to 23.5 dB against the 25 dB row.
     - Blocks the psrr row at every corner
     - Adaptive OTA tail: a replica of the pass device (``xmr2`` in ``ldo_ota``)
       adds tail current in proportion to the load, capped by ``xmlim``. A flat
       2 MHz crossover was rejected because it costs margin at 50 uA.
     - ``psrr`` at every corner, and ``fc_hz`` for each load from ``stability``
   * - DR2
     - At VIN = 3.6 V the enable gates and switches see 3.6 V across the gate,
       ss charging towards VIN puts 3.1 V on the ss device, and a saturated OTA
       can pull the pass gate 3.5 V below VIN.
     - Reliability, no row
     - Diode stack clamps ss below 3.0 V, three-diode clamp limits the pass VSG,
       L of at least 0.5 um (PMOS) and 0.6 um (NMOS) wherever more than 3.0 V
       can appear. Rail-to-rail logic and switches keep the full swing, as the
       kit's own hv I/O cells do; the datasheet states this limitation.
     - ``vgs_max_v`` printed by ``startup`` at every corner
   * - DR3
     - EN tied to VIN, VIN dips from 3.0 V to 0 and back in 10 us: en_l never
       rises, ss is not discharged and a saturated OTA drives the output
       straight back with the pass gate floating until the bias runs.
     - Uncontrolled restart of the PLL rail
     - ``run_h`` is EN and ``ok``. It holds the pass gate at VIN and the
       soft-start capacitor at zero until the bias current passes about half
       its final value.
     - ``vin_ramp`` (ramps in 20 us and 1 ms, 10 us dips to 0, 1.0, 1.5, 2.0
       and 2.5 V, a 1 us EN low pulse) at every corner, with the project rows
       ``vin_ramp_peak`` and ``vin_ramp_settle``
   * - DR4
     - Noise bench at ss_3v0_m40: a failed operating point falls back to a
       10 us transient from rest, which ends inside the soft-start hand-over
       with vout only 1% low.
     - A binding figure from a state the regulator never holds
     - Every .ac and .noise bench prints vout, ss and, in port quantities
       alone, the input, output and set load currents, and gives no figure
       unless vout is within 2%, ss is at least 0.25 V above VREF, the output
       current is the set load within 1% and the IP's own draw (input less
       output current) lies within 50 to 400 uA. Before the layout of the pass
       array the check read the pass and bias devices by name, which
       extraction renumbers (LP3). The benches also lengthen ngspice's
       fallback to 60 us.
     - ``tests/test_fallback.py`` forces a 12 us fallback with a 1 us supply
       ramp at ss_3v0_m40, which ends inside the hand-over, on ``noise`` and on
       ``stability_ramp`` (refused by the check in both), and the review's own
       case, the 10 us fallback from rest on ``noise``, which now ends on the
       soft-start ramp (ss 0.50 V) and is refused; ``tests/test_opcheck.py``
       holds each condition alone
   * - DR5
     - The first architecture put the Tian probe's sources inside ``loudless_rail``, so the
       product netlist carried ideal sources between analog blocks.
     - Breaks the rule on ideal elements
     - ``ldo_loop`` brings the feedback node out on ``fb_div`` and ``fb``;
       ``loudless_rail`` is ``ldo_loop`` with both on one net. Only the
       stability bench places the probe.
     - ``tests/test_top_level.py``, and the Tian tests on ideal loops of known
       gain in ``tests/test_stability.py``
   * - DR6
     - The OTA noise line counted the input pair alone at 27 C. With loads,
       mirrors and outputs at 105 C the total is 52 to 60 uV.
     - Margin to the stretch row
     - Noise budgeted at 105 C. The noise bench lists the ten largest
       contributors in its log.
     - ``noise`` at every corner
   * - DR7
     - The undershoot line assumed a gm2 at 0.25 mA that no pass device reaches
       at 105 C.
     - Margin
     - Budget uses gm2 at ss_3v0_105 over the edge.
     - ``load_step`` at every corner
   * - DR8
     - The mismatch rows at five corners are 150 regulation runs.
     - CI time
     - The regulation bench is a short transient (start-up, then four loads
       in 54 us).
     - One sample takes 5.0 CPU-s in ngspice at ss_3v0_m40, and the whole
       ``signoff run`` with its 150 samples about 1 minute on eight cores
   * - DR9
     - The architecture said the output pole falls below the crossover at
       light load, against its own numbers.
     - Wording
     - Text corrected.
     - None needed
   * - DR10
     - The model as first defined takes only gm1, r1, C1, gm2, r2, Cc and Rz from block
       runs and gives only the phase margin at 2 mA. No parameter describes
       OTA, divider or pass noise, or the OTA offset, so the model can agree on
       phase margin while it can not predict output noise or DC error.
     - The main figure would have no model
     - The model bench adds .noise runs of the OTA, divider and pass device and
       the OTA's offset at the mirror's balance, and prints output noise and
       VOUT at 2 mA against a whole-loop run of its own.
     - ``model`` at every corner, under the project rows model_noise_agreement
       (10%) and model_dc_agreement (2 mV)
   * - FC1
     - ``startup`` at every corner: VOUT rings between 0.2 and 0.9 V at about
       5 MHz until it passes 1.0 V, because Mz is off while VOUT is below the
       VSG of M10 plus its sink's drain voltage, and Cc then floats on nz. The
       same state follows an overload that pulls VOUT below 1 V.
     - Serious, a ringing PLL supply at every start
     - Switched bypass in ``ldo_comp``: ``xmsw`` and the rppd ``xrbyp`` tie nz
       to VOUT while a copy of M10 (``xm11``) carries less than 3/4 of the
       replica current, and open once Mz has its gate drive. A bias-derived
       sink holds the switch open until the pass device conducts.
     - ``startup`` prints ``ramp_fall_mv`` (project row ``ramp_fall``, at most
       10 mV) and ``stability_ramp`` gives ``pm_deg`` at 44 soft-start states
       (project row ``ramp_phase_margin``, at least 45 deg), every corner
   * - FC2
     - ``vin_ramp`` with EN tied to VIN: the bias and ``ok`` come up near VIN of
       1.2 to 1.8 V, so on the 1 ms ramp at ff_3v6_105 VOUT follows VIN to
       1.284 V, and a dip that stops at 1.0 V or above skips the soft-start.
     - Serious, overshoot and an uncontrolled restart
     - Undervoltage detector in ``ldo_bias`` (one PMOS VSG plus one NMOS VGS,
       hysteresis from an rppd), and ``ok`` needs VIN above its threshold.
       ``en_l`` also clears ``ok``. A capacitor on ``det`` delays ``ok`` so
       that a fast VIN return settles before the pass gate is released.
     - ``vin_ramp`` dips to 1.0, 1.5, 2.0 and 2.5 V and the EN pulse, under
       ``vin_ramp_peak`` and ``vin_ramp_settle``; the bench prints the rising
       and falling thresholds at every corner
   * - FC3
     - A fixed resistor across Mz small enough for the ramp states (about
       3 kohm) caps Rz gm2 near 6 at 50 uA and costs 11 to 16 deg there; a
       7.2 kohm one gives 26 to 44 deg on the ramp at ss_3v0_m40.
     - Serious, the failure would move to the binding 50 uA row
     - The bypass of FC1 is switched, so Mz alone sets Rz in regulation.
     - ``stability`` (every load) and ``stability_ramp`` at every corner, with
       the rppd corners of the lock; the corner crossings add slow MOS with
       fast passives and the reverse (``make crossings``)
   * - FC4
     - The .ac guard of DR4 refuses every ramp state, whose VOUT is not 1.2 V.
     - Blocks the ramp row
     - Each ramp state is held to its own target: VOUT within 2% of twice VREF,
       ss at least 0.25 V above VREF, and the currents checked as in DR4.
     - ``stability_ramp``, and the forced fallback of ``tests/test_fallback.py``
       repeated on that bench
   * - FC5
     - The worst ramp state lies between 0.6 and 0.9 V, where Mz turns on at
       the largest pass current, and a 10 mV fall limit alone passes a ring of
       up to 35 mV peak to peak.
     - Moderate to serious
     - 50 mV steps from 0.1 to 1.15 V with both loads, and one definition of the
       ramp window (from EN until VOUT first reaches 98% of its final value).
     - ``stability_ramp`` and ``startup`` at every corner


Review of the repairs
---------------------

The repairs of FC1 and FC2 were read once more, before they were final, by a
reviewer who had only the specification, the architecture and the changed
netlists, and who ran scratch transients and loop-gain probes at the five
corners and at the crossings. The faults it showed are below. It found the ramp
margin (at least 64 deg, also in 10 mV steps across the bypass hand-over), the
margin in regulation, the load step, the lock-out thresholds, chatter with
50 mV of noise on a slow VIN triangle, and EN inside the hysteresis band to
hold.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RR1
     - A 10 us VIN dip to 1.0 V with 1 us edges: ``ok`` rises while VIN still
       climbs, VOUT jumps ahead of the soft start and falls back by 43 to
       158 mV before the ramp.
     - Medium
     - A 0.6 pF capacitor on ``det`` delays ``ok`` by about 3 us
       (``failure-ok-during-vin-slew``).
     - ``vin_ramp`` dips at every corner (no fall after the restart in the
       runs of tt, ss_3v0_m40 and ff_3v6_105)
   * - RR2
     - The same dip with 100 ns edges: the pass gate lags VIN while ``run_h``
       is low, and VOUT reaches 0.46 V before the lock-out releases.
     - Medium, fast edges only
     - ``xmoff`` widened from 2 to 16 um; the bump falls to 94 mV
       (``failure-fast-vin-edges``).
     - ``vin_ramp`` dips from 3.3 V to 0, 1.0, 1.5 and 2.0 V with 100 ns
       edges at every corner, under ``vin_fast_edge_peak`` and
       ``vin_ramp_settle``
   * - RR3
     - EN tied to VIN, VIN ramped in 20 us at ss_3v0_105: the bypass closes
       before the bias runs and VOUT rises to 65 mV and falls back.
     - Low to medium
     - The pull-up of the switch gate runs through a bias mirror
       (``xmbcap``), so it is off until the bias runs
       (``failure-bypass-drive``).
     - ``vin_ramp`` (20 us ramp) at every corner
   * - RR4
     - A 1 us EN low pulse drives uvb to -0.96 V, with 4.2 V from gate to drain
       on ``xmuvload``.
     - Medium, reliability
     - ``xmuvclr`` holds uvb at ground from ``en_l``.
     - ``vin_ramp`` EN pulse case; scratch run gave -0.13 V at worst
   * - RR5
     - ss_3v0_105, 2 mA current-source load: the switch gate sits at 0.49 V
       in regulation (1.66 V at VOUT of 1.17 V), so the switch is partly on.
     - Low, no row missed
     - Same as RR3: ``xminv`` only sinks one bias unit.
     - ``stability`` at every corner; scratch run gave at most 49 mV on byp
       up to 4 mA
   * - RR6
     - EN low: the switch gate leaks up to VIN at 105 C (3.59 V at ff_3v6_105).
     - Low
     - Same as RR3; byp now rests at 1.1 V at ff_3v6_105.
     - Scratch operating point with EN low
   * - RR7
     - A 10 us dip from 3.3 V to 2.5 V, which keeps ``ok`` high, peaks above
       1.32 V with edges of 300 ns or faster (1.59 V at 100 ns, ss_3v0_m40).
       The same happens without the repairs, so it comes from the loop's
       supply rejection above 1 MHz. At ff_3v6_m40 the dip to 2.0 V also
       keeps ``ok`` high and peaked at 1.79 V.
     - Medium
     - Three attempts with a supply-edge feedforward to the pass gate missed
       (FF1 to FF6 below). The quiet source rail (below) keeps the edge off
       the pass device's source, and the 100 ns dips now peak at 1.235 V
       (ff_3v6_m40) and fall no lower than 1.190 V (ff_3v6_105).
     - ``vin_ramp`` dips from 3.3 V to 2.5, 2.0, 1.5, 1.0 and 0 V with 100 ns
       edges at every corner, under ``vin_fast_edge_peak``,
       ``vin_fast_dip_low`` and ``vin_ramp_settle``


Review of the supply-edge feedforward
-------------------------------------

The third attempt at RR7 added a block, ``ldo_feedforward``, which senses
dVIN/dt with a PMOS diode on a 3 pF capacitor and copies seven times its current
into the pass gate. Since it changed the architecture, it was read by a
reviewer who had only the specification, the architecture, a description of the
change and the netlists, and who ran scratch simulations of the schematic at the
five corners. The faults below led to the block being withdrawn. The reviewer
found no fault in the ground current, the leakage with EN low, the headroom and
gate stress of the new devices, the start-up, the EN pulse, deep dips, 1 us
edges, the supply rejection, the phase margin and the load step.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FF1
     - 50 uA load, VIN dip from 3.3 V to 2.5 V with a 100 ns falling edge:
       VOUT peaks at 1.339 V (ff_3v6_105), against 1.201 V without the block.
       The sinks keep pulling 28 to 37 uA from the gate for 0.5 us after the
       edge while the sense node slews down.
     - Serious
     - Block withdrawn
     - None needed
   * - FF2
     - 2 mA load, VIN rising from 2.5 V to 3.3 V in 100 ns: VOUT falls to
       1.057 V (ss_3v0_105), since the copy gives about twice the charge that
       the gate needs.
     - Moderate
     - Block withdrawn
     - None needed
   * - FF3
     - Falling edges of 100 ns at 2 mA still drop VOUT to 0.81 V (ss_3v0_m40),
       and the change claimed only rising edges.
     - Wording
     - Stated in the datasheet's limits on VIN edges
     - None
   * - FF4
     - The drive and sink add 2.4 uS at the gate, so the DC loop gain at 50 uA
       falls by 8 dB and the load regulation at ff_3v6_105 grows from 1.62 to
       3.75 mV.
     - Margin
     - Block withdrawn
     - None needed
   * - FF5
     - Mismatch between drive and sink (0.43 to 0.54 uA sigma) adds 2.4 mV of
       sigma at 50 uA, and the output error budget grows to about 33 mV.
     - Margin
     - Block withdrawn
     - None needed
   * - FF6
     - The block adds about 38 uVrms in quadrature at 2 mA (63.7 against
       51.2 uVrms at ss_3v0_105).
     - Wording
     - Block withdrawn
     - None needed


Quiet source rail
-----------------

Above the loop's crossover Cc holds the pass gate to VOUT, so the pass device
passes VIN to VOUT as a diode would, up to gm2/C2 (about 30 MHz at 2 mA).
Before this change the rejection at 2 mA was 8.6 to 12.9 dB at 1 MHz and about
0 dB between 6 and 9 MHz, and a 100 ns dip of VIN from 3.3 to 2.0 V lifted VOUT
to 1.79 V. Four ways were weighed against the headroom, the noise and the
two-stage Miller loop with its replica-driven nulling PMOS.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Way
     - What it gives
     - Why it was taken or not
   * - Wider loop
     - Rejection follows the loop gain, about 20 log(fc/f)
     - A crossover of 30 MHz is out of reach at 50 uA with 200 pF, and the OTA
       current it needs raises the noise
   * - Feedforward of dVIN/dt into the pass gate
     - Tracks edges, not ripple
     - Three attempts missed at 50 uA and cost 12.6 uVrms (FF1 to FF6)
   * - NMOS pass device
     - Drain on VIN, so high rejection by its nature
     - Drops the PMOS pass device and with it the replica-driven nulling
       PMOS, and its gate must sit above VOUT plus an hv VGS with body effect
   * - NMOS follower from VIN on a filtered gate, pass device on its source vq
     - VIN reaches vq only through the follower's Cgd against the filter
       capacitor and its gds against gm + gmb
     - Taken. It keeps the loop as it is and leaves 0.55 V of the 1.8 V
       between VIN and VOUT across the pass device at ss, 3.0 V, -40 C

The follower ``xmfollow`` is an sg13_hv NMOS of 500 um and 0.6 um, with its body
at ground. Its gate ``vf`` sits on a 500 kohm rppd and 10 pF of cap_cmim, a time
constant of about 5 us, which keeps a 100 ns edge off vq and lets vq follow a
20 us ramp. In a 10 us dip to 2.5 V the filter sags, and the loop follows
vq down. The pass device, its three replicas (``xmr`` and ``xmr3`` in ``ldo_comp``,
``xmr2`` in ``ldo_ota``), the VSG clamp, the OTA's output mirror and its
pull-up ``xmoff`` all sit on vq, so the gate and every copy of the pass device's
VSG refer to the same rail. Mz was narrowed from 48 to 32 um for the degenerated
gm2. ``xmdump``, an NMOS diode from ``vf`` to VIN, empties the filter when VIN
collapses. No fixed sink loads vq.

The results below come from ``signoff run signoff/ldo.toml`` of the revision
that added the rail, before the current limit, with ``ldo_ota`` and
``ldo_comp`` extracted and the other blocks simulated from their schematics.
The headroom and the rejection to vq are read from the operating point and the
.ac of the ``psrr`` bench.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Budget item
     - Aim
     - Result
   * - vq at ss_3v0_m40, 2 mA
     - at least 1.7 V, 0.5 V across the pass device
     - 1.746 V, so 0.55 V across the pass device (psrr operating point)
   * - Rejection from VIN to vq, 10 MHz
     - at least 30 dB
     - 30.9 to 32.0 dB at 2 mA and 27.2 to 29.4 dB at 50 uA, short of the aim at light load. VOUT still gets 43 dB or more at 10 MHz, since the pass device divides the rest
   * - Rejection from VIN to VOUT, 100 kHz to 10 MHz
     - at least 30 dB
     - 36.8 dB (50 uA, ss_3v0_m40), and 38.0 dB at 2 mA (ff_3v6_105)
   * - Output noise at 2 mA, worst corner
     - no rise above 51.1 uVrms
     - 49.23 uVrms (ss_3v0_105)
   * - Ground current at tt, 50 uA
     - at most 400 uA
     - 126.8 uA, against 124.6 uA before
   * - Follower VGS and VGD in every ``vin_ramp`` case
     - at most 3.3 V
     - VGS at most 2.20 V (ss_3v0_105) and VGD at most 3.17 V (ff_3v6_105), both in the dip to 0 V with 100 ns edges

The review of the plan found five faults, SP1 to SP5. Each was taken into the
design, and each has a run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SP1
     - On vq the limiter of the adaptive tail has no headroom, and a replica
       kept on VIN pins the tail at every load. The tail at 2 mA would fall
       from 19 to 10 uA and the noise rise to about 62 uVrms.
     - Blocks the noise row
     - ``xmr2`` stays on vq and drains into an NMOS diode, and a PMOS mirror on
       VIN in series with ``xmlim`` returns its copy into the tail.
     - Scratch operating point of the schematic at 2 mA, five corners:
       ``xmr2`` senses 19.9 to 20.1 uA, the fold returns 11.8 to 14.3 uA and
       the whole tail is 19.2 uA (ss_3v0_m40) to 27.9 uA (ff_3v6_105). The
       ``noise`` row gives 49.23 uVrms (ss_3v0_105) at worst
   * - SP2
     - ``xmr3`` on VIN releases the bypass 0.3 to 0.4 V too early, so the gate
       slews with Cc already on VOUT, about -18 mV into 600 ohm.
     - Blocks ramp_fall
     - ``xmr3`` sits on vq, and its cap ``xmbcapd`` is a diode on vq. The
       quiet rail also stepped VOUT at enable (``failure-quiet-rail-enable-step``),
       fixed by the holds ``xmnzhold`` and ``xmbhold``.
     - ``startup``: ramp_fall at most 0.87 mV (ss_3v0_m40)
   * - SP3
     - At 50 uA the follower's gm + gmb is close to gm2, so the nulling pole
       falls towards the crossover, about 52 deg at ff_3v6_105.
     - Blocks the stretch margin
     - No sink was added: Mz at 32 um nulls the degenerated gm2, and a sink of
       200 uA raised the kick at enable. The ground current stays at
       126.8 uA at tt.
     - ``stability``: at 50 uA at least 61.45 deg (ff_3v6_105); ``null_tracking`` of ``ldo_comp``
   * - SP4
     - The floor of the rejection is Cgd/(Cgd + Cf) of the follower, about
       20 dB with a 2000 um device and a few pF.
     - Blocks psrr_band
     - Follower of 500 um against 10 pF.
     - ``psrr``: at least 27.2 dB at 10 MHz on vq, at least 36.8 dB from 100 kHz to 10 MHz on VOUT
   * - SP5
     - The filter holds its charge while VIN collapses, so the follower sees
       VGS and VGD of 3.3 to 3.6 V at every brown-out.
     - Reliability
     - ``xmdump`` empties the filter into VIN. It sits at 0 V in regulation,
       so it draws nothing through the filter resistor, unlike a clamp to vq,
       which would idle at the follower's VGS.
     - ``vin_ramp`` prints the follower's largest VGS and VGD in every case:
       VGS at most 2.20 V and VGD at most 3.17 V over the five corners

Against the budget, the follower also degenerates the pass device during a
load step. The undershoot from 0.2 to 2 mA rose from 29.0 to 43.3 mV at
ss_3v0_105 and stays under the 90 mV limit.

Review of the quiet source rail
-------------------------------

The finished change had one more independent reading for faults between its
parts, made by a separate agent session with the netlists, benches,
measurement scripts, model, documents and the files of the sign-off run. The
reading made one run of its own (``vin_ramp`` at tt) and did not run the test
suite, the model sweep, the crossings, the mismatch run, DRC or LVS. It rated
none of its findings serious.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - QR1
     - byp now swings only to vq, so near the top of the ramp the bypass
       switch has about 0.8 V of gate drive and adds a few kohm to ``xrbyp``.
       Its size comment still claimed 0.3 kohm at 2 V.
     - Minor
     - Comments corrected. The ramp margin was left as it is, since
       ``ramp_phase_margin`` holds 61.2 deg and ramp_fall 0.87 mV.
     - ``stability_ramp``, ``startup``
   * - QR2
     - ``stability_ramp`` still guessed byp at VIN for the states before the
       bypass opens.
     - Minor
     - The guess is now vq. A run at tt gave the same 69.12 deg as before.
     - ``stability_ramp``
   * - QR3
     - The follower's gate trails a rising VIN through the filter, so its
       gate-drain voltage on a fast power-up is set by the edge rate, and no
       clamp limits it. The runs give at most 3.17 V.
     - Minor
     - The datasheet's gate-stress section states the value and that edges
       much faster than 100 ns have not been simulated.
     - ``vin_ramp`` prints the follower's VGS and VGD in every case
   * - QR4
     - The rejection from VIN to vq at 10 MHz is 27.2 to 29.4 dB at 50 uA,
       short of the 30 dB aim, and a comment claimed 33 dB.
     - Minor
     - Comment corrected, and the result is in the budget table above. The
       VOUT row holds 36.8 dB, because the loop and the pass device add the
       rest.
     - ``psrr_band``
   * - QR5
     - The review said that the follower costs 0.55 V of headroom, while it
       leaves 0.55 V across the pass device.
     - Minor
     - Wording corrected.
     - None needed
   * - QR6
     - The datasheet and README still described the circuit before the quiet
       rail (ripple advice, edge-rate limitation, psrr caption, missing rows,
       area, records not rerun).
     - Minor
     - Rewritten from the final runs, and ``make crossings``, ``make
       records`` and ``make mismatch`` were run again.
     - None needed
   * - QR7
     - ``comp_null`` reads gm2 through a follower that lacks the OTA's draw
       from vq, so at light load it degenerates gm2 a little more than the
       loop does and reads a lower Rz gm2.
     - Minor
     - Not changed. The row reads 13.85 to 15.92 against 12.3 to 26.3, and
       the difference makes the bench pessimistic. Its size was not measured.
     - ``null_tracking``
   * - QR8
     - The model keeps the pass device's output conductance to ground, has no
       gate-to-vq branch and leaves out the OTA's mirror on vq.
     - Minor
     - The datasheet says that the model must not be used for supply
       rejection. The agreement rows hold (0.52 deg, 0.09%, 0.89 mV).
     - ``model``
   * - QR9
     - The tail's sense replica ``xmr2`` and its fold have no current limit,
       so a pass gate driven to its floor by an overload pulls ``nfold`` low,
       and the fold mirror returns 12 to 14 uA, not 1:1 as commented.
     - Minor
     - Comments corrected. A short at VOUT is not yet a bench, so the current
       through ``xmr2`` in an overload is not measured.
     - None yet
   * - QR10
     - The 5 us filter does not hold vq through a 10 us dip to 2.5 V. vf sags
       to about 2.6 V and leaves 0.25 to 0.29 V across the pass device at the
       end of the dip, and the comment said the filter holds vq.
     - Minor
     - Comment and datasheet corrected. Dips longer than 10 us are not
       simulated, as the datasheet states.
     - ``vin_fast_dip_low``


Current limit
-------------

Without a limit a 1 ohm short on a running regulator drew 89 to 147 mA, and its
release lifted VOUT to 1.93 to 2.19 V, since the OTA had driven the gate to its
clamp. Four ways were weighed against the loop, the noise and the recovery.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Way
     - What it gives
     - Why it was taken or not
   * - VSG clamp from a replica, with no loop
     - A diode-like clamp at the gate that sets the largest VSG
     - Between 2 and 5 mA the pass device's VSG moves by about 0.14 V (square
       law estimate), and no
       clamp turns on that sharply without loading the gate at 2 mA, which
       costs DC gain and noise
   * - Sense replica against a reference on a high-impedance node, driving a
       pull-up of the gate
     - A sharp limit, set by the ratio and the reference alone
     - Two slow nodes in the limit loop, so it needs a Miller capacitor of
       several pF, which would tie the gate to VIN or load it in regulation
   * - Soft-start pulled down by the sensed current alone
     - Recovery through the soft-start
     - Too slow for the first microsecond of a short, which would carry the
       full 100 mA
   * - Sense replica against a reference sink, an NMOS diode that keeps the
       comparison node low-impedance, a 32 times copy that lifts the gate, and
       a copy of the excess that empties the soft-start capacitor
     - The gate stays the only slow node of the limit loop. Once ss has
       followed VOUT down, the OTA leaves saturation, the limit settles at its
       threshold, and a release brings VOUT back through the soft-start.
     - Taken, as a block of its own, ``ldo_limit``, so that the drawn blocks
       are unchanged

``xmsense`` is a replica of the pass device at Wpass/250 on vq, with its gate
on the pass gate. It drains into ``nx``, where ``xmrefs`` sinks five bias units
(20 uA at tt), fed from one unit through an NMOS mirror. Below the threshold the
sink takes the whole sense current in triode and ``nx`` rests near VSS, so the
excess diode ``xmexcess`` and its copies are off. Above it ``xmexcess`` takes the
excess, ``xmpulls`` and the PMOS mirror ``xmpulld`` and ``xmpull`` on vq lift the
gate with 32 times the excess, and ``xmflag`` takes twice the excess out of ss
against its 0.45 uA charge. The threshold is 250 times the reference, 5 mA at
tt, and it follows the bias current (2.98 to 5.49 uA over the corners), so 3.7
to 6.9 mA was expected before the replica's drain voltage is counted. The first
cut compared against a PMOS load from VIN and forward-biased a junction into vq
(``failure-limit-well-junction``).

The results below come from ``signoff run signoff/ldo.toml`` of this revision,
with ``ldo_ota`` and ``ldo_comp`` extracted and ``ldo_limit`` simulated from
its schematic with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Budget item
     - Aim
     - Result
   * - Current into a 1 ohm short
     - 3 to 8 mA
     - 3.76 mA (ss_3v0_m40) to 7.13 mA (ff_3v6_105)
   * - Load at which VOUT has fallen 1%
     - above the rated 2 mA
     - 3.40 mA (ss_3v0_m40) to 6.55 mA (ff_3v6_105)
   * - Peak VOUT after a short or a 20 mA overload is released
     - at most 1.32 V
     - 1.2011 V, the final value, since VOUT does not overshoot
   * - Settling after the release
     - at most 20 us
     - at most 5.98 us (ss_3v0_m40, 50 uA)
   * - Peak to peak VOUT in limit, 100 ohm
     - at most 10 mV
     - at most 0.012 mV (ss_3v0_105)
   * - Ground current at tt, 50 uA
     - at most 400 uA
     - 131.3 uA, of which 4.5 uA in ldo_limit
   * - Output noise at 2 mA, worst corner
     - no rise above 49.2 uVrms
     - 49.23 uVrms (ss_3v0_105)

The limit loop runs from the gate through ``xmsense``, the diode node ``nx``,
``xmpulls``, the diode node ``np`` and ``xmpull`` back to the gate, where Cc,
the pass device's gate capacitance and the OTA's output make the slow node.
While the OTA is still saturated, the diodes carry tens of uA and their poles
lie far above the gate's. Once ss has followed VOUT down, the excess falls to
a fraction of a uA and ``nx`` is no longer a low-impedance node, so that state
needs a check of its own. The 100 ohm case of the ``overload`` bench holds the
output in limit with a 2 ns step and checks that no ring or limit cycle is left
5 us after the load is applied. The independent reading (CL4 below) also broke
the loop at the gate in that state at tt, which gave about 76 deg of margin at
a crossover of 23.7 MHz. No other corner was run that way.

Review of the current limit
---------------------------

The change had one independent reading for faults between its parts, made by a
separate agent session with the netlists, benches, measurement script and its
tests, the documents and the files of a first sign-off run. That run and part
of the reading were of the first cut of ``ldo_limit``, with a PMOS threshold
load, which was redrawn during the reading. The reading made four scratch runs
at tt on the schematic, two of them of the redrawn block, and did not run other
corners, mismatch, the model bench or ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - CL1
     - With the sense replica halved, the onset lay beyond the ramp's 8 mA,
       so the overload post gave no figures and the planted fault was caught
       only through a missing figure.
     - Serious
     - The ramp now reaches 20 mA. The fault is caught by the short current
       itself (13.8 mA at ff_3v6_105, 8 of 10 values outside).
     - ``limit_sense_half_width``
   * - CL2
     - The working copy changed while the first sign-off run went on.
     - Minor
     - Every figure in the documents comes from the final run of this
       revision.
     - None needed
   * - CL3
     - In the first cut ``nx`` rested on the drain-well junction of the PMOS
       diode, forward-biased by 0.89 V, with 10.3 uA into vq at 2 mA.
     - Serious
     - Found also by a scratch split of the ground current. The threshold is
       now an NMOS sink below the replica (``failure-limit-well-junction``).
     - Scratch split of the input current by block
   * - CL4
     - In the held limit the excess is only about 0.23 uA, so ``nx`` is not
       low-impedance there, and a ripple row from 5 us on with a 20 ns step
       can catch only a sustained oscillation.
     - Minor
     - The 100 ohm case now runs with a 2 ns step. The reading's AC return
       ratio into the gate at tt, in the 100 ohm state, crossed unity at
       23.7 MHz with -104 deg (redrawn block), about 76 deg of margin. No
       corner other than tt was run this way.
     - ``limit_ripple``
   * - CL5
     - The first run's figures were of the first cut, while the documents
       described the redrawn block.
     - Serious
     - The whole run was repeated on the redrawn block, and every figure was
       taken again from it.
     - None needed
   * - CL6
     - The first run's operating points came through the transient fallback.
     - Minor
     - Guesses corrected (``failure-limit-nodeset``).
     - ``stability``, ``psrr``, ``noise`` logs
   * - CL7
     - The tests did not exercise the 5 us skip of the held case, the window
       of the release peak or the final value.
     - Minor
     - Three tests added, each checked to fail with the window removed.
     - ``tests/test_overload.py``
   * - CL8
     - The datasheet gave the discharge of the 200 pF as the reason for
       skipping the first microsecond, which lasts nanoseconds. The skip leaves
       out the limit's own settling.
     - Minor
     - Wording corrected, and the overload post prints the mean current from
       50 ns to 1 us (4.4 to 7.6 mA in the shorts).
     - Printed, no row
   * - CL9
     - No run checks the onset with mismatch.
     - Minor
     - Not changed in that change. Later the limit got 30 mismatch samples
       at the corners that bound it (LP5 in "Pass array and bypass hold").
     - ``limit_onset_mismatch`` and ``short_current_mismatch``
   * - CL10
     - No bench gave the gate voltages of the limit's devices outside
       start-up.
     - Minor
     - The overload post prints the largest VGS and VGD of the limit's devices
       over the short case (at most 1.53 V from gate to source, and 3.59 V from gate to drain on the reference mirror while the bias starts).
     - Printed, no row
   * - CL11
     - In a VIN dip to 2.0 V that keeps the lock-out on (ff_3v6_m40), the pass
       device goes into dropout while the replica stays saturated, so the
       limit acts at 2 mA.
     - Minor
     - Kept, since VIN then lies below its rated 3.0 V. A scratch run of that
       dip on the schematic showed ``nx`` at 0.79 V and ss pulled to 0.53 V.
       VOUT fell to 1.025 V (1.045 V without the limit) and peaked at 1.207 V
       on the way back (1.235 V without it). The datasheet states this.
     - ``vin_ramp``
   * - CL12
     - Not from the reading but from the waveforms of the final run: with
       50 uA the recovery ramp after a short shows a sawtooth, as the bypass
       in ``ldo_comp`` opens and closes at about 5 MHz until Mz has its drive
       (``failure-recovery-bypass-toggle``).
     - Moderate
     - Not fixed in that change. It was fixed later by the bypass hold (see
       "Pass array and bypass hold").
     - ``recovery_fall`` and ``climb_fall``

Pass array and bypass hold
--------------------------

This change draws ``ldo_pass``, moves every replica of the pass device into
its array, holds the bypass of Cc closed through a climb, and restates the
operating-point check in port quantities. The plan for it was read once
before the work, and its five faults, LP1 to LP5, are in the table below with
the part that this change builds and the part left for the later stages of
the layout.

Every figure in this section comes from the run ``make test`` of this
revision, with ``ldo_ota``, ``ldo_comp`` and ``ldo_pass`` extracted, unless
it names another run. ``ldo_pass`` is simulated from Magic's extraction with
its identical parallel fingers merged into one instance each (``make merged``,
``layout/merge_fingers.py``), since 346 separate PSP instances made every
bench about three times slower. Against the unmerged extraction the merge
moved the phase margins at ff_3v6_m40 by at most 0.005 deg.

Replicas
~~~~~~~~

The pass device went from 100 fingers of 12.5 um to 250 fingers of 5 um, the
width of one replica finger, so that every replica is one or two fingers of
the array with its L of 0.5 um, in its well and on its own vq straps. Only the
tail's replica changed its ratio, and the fold mirror of ``ldo_ota`` absorbs
that. The limit's threshold was retrimmed for the spread of the drawn array.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - Replica
     - Before (own block, width)
     - Now (fingers of the array)
     - Ratio that the loop sees
   * - ``xmr`` (nulling mirror)
     - ``ldo_comp``, 5 um
     - 1 finger, Wpass/250
     - unchanged
   * - ``xmr2`` (adaptive tail)
     - ``ldo_ota``, 12 um, Wpass/104
     - 2 fingers, Wpass/125
     - fold mirror 1.2:1, so Wpass/104 again
   * - ``xmr3`` (bypass pull-up)
     - ``ldo_comp``, 2 x 5 um
     - 2 fingers, Wpass/125
     - unchanged
   * - ``xmsense`` (current limit)
     - ``ldo_limit``, 5 um
     - 1 finger, Wpass/250
     - threshold sink from 5 to 4.85 bias units

``M10`` and ``xm11`` keep 5 um and 0.5 um beside Mz. ``null_tracking`` of
``ldo_comp`` gives Rz gm2 of 14.34 to 15.97 (13.9 to 15.9 before), against
12.3 to 26.3. ``limit_onset`` is 3.38 mA at ss_3v0_m40 (3.40 before), and
``short_current`` runs from 3.74 mA (ss_3v0_m40) to 7.10 mA (ff_3v6_105),
against 3.76 to 7.13 mA before. Without the retrim the top end was 7.32 mA on
the schematic, and with mismatch it came within 0.05 mA of 8 mA.

Matching of the drawn pass block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Devices
     - Arrangement
   * - Pass array and replicas
     - Ten rows of 25 fingers of 5 um, the rows facing in pairs across their
       gate bars. The replicas are the last fingers at the right end of rows
       3 to 6, just inside a two-finger dummy at each end of every row, in the
       array's NWell, with their sources on the array's vq straps
   * - VSG clamp
     - Three diodes of 8 fingers, each in its own NWell with its body at its
       source
   * - Follower
     - 25 fingers of 20 um, with vias along every column up to Metal5
   * - Gate filter
     - 15 rppd segments of 64 um in series, and two cap_cmim of 57 x 57 um
   * - Brown-out diode
     - One NMOS of 2 um beside the follower

The source and drain buses, from their drawn squares and the sheet and via
resistances of the SG13G2 process specification (sections 2.13 and 2.14, the
typical value and the highest):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Bus
     - Typical
     - Highest
     - Budget
   * - Drain, farthest pass finger to the vout port (8.6 squares of
       TopMetal1 and 104 TopVia1)
     - 0.18 ohm
     - 0.22 ohm
     - at most 0.5 ohm
   * - vq, follower source to the farthest pass finger (18 squares and the
       via stacks of the follower's columns)
     - 0.53 ohm
     - 0.79 ohm
     - at most 1 ohm
   * - Current density at 20 mA on the 8 um TopMetal1 buses
     - 2.5 mA/um
     -
     - 15 mA/um (section 2.15)
   * - Current density in the follower's 0.6 um Metal2 column strips
     - 1.4 mA/um
     -
     - 2 mA/um
   * - Current per via at 20 mA
     - at most 0.09 mA
     -
     - 0.4 mA (Via1 to Via4), 1.4 mA (TopVia1)

Each pass column also has its own via stack of 18 to 40 ohm in series with
its finger, the same for every finger and replica, which drops 0.15 to 0.6 mV
at 2 mA. The largest current into the short is 7.82 mA (mismatch,
ff_3v6_105), well under the 20 mA of the table, and the 20 mA step of the
``overload`` bench holds 20 mA for 10 us.

Extraction of the pass block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows that the pass block bears on, at their worst corner, with ``ldo_pass``
from its schematic and from its extraction (``ldo_ota`` and ``ldo_comp``
extracted in both):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row, worst corner
     - Schematic
     - Extracted
     - Change
   * - ``phase_margin``, ff_3v6_105, 50 uA
     - 60.76 deg
     - 63.27 deg
     - +2.51 deg
   * - ``output_noise``, ss_3v0_105, 2 mA
     - 49.247 uVrms
     - 49.240 uVrms
     - -0.01%
   * - ``psrr_band``, ss_3v0_m40, 50 uA
     - 36.87 dB
     - 36.60 dB
     - -0.27 dB
   * - ``short_current``, ss_3v0_m40 and ff_3v6_105
     - 3.735 and 7.103 mA
     - 3.735 and 7.103 mA
     - none, since the extraction holds capacitance only

The schematic column comes from scratch runs of the same benches with the
layout key of ``ldo_pass`` taken out of a copy of ``signoff/ldo.toml``, made
before the bypass detector was changed for PA1. The detector does not act in
these regulating states at the nominal corners, where the bypass is open.

The extraction of the pass block gives it 699 fF of wiring, most of it on vq
(140 fF to vout, 125 fF to the gate and 102 fF to VIN).

Bypass hold
~~~~~~~~~~~

Once the bypass switch has closed during a climb of VOUT, a latch holds it
closed until ``ctl`` shows that Mz has its drive, and run_l clears it.
``xmhsense`` trips on ``byp`` against VOUT, ``xmhload`` is a copy of the
1 uA reference of the switch drive, and ``xmhpull`` lifts ``byp`` through
the same 4 uA cap as ``xmr3``, which ``xminv`` and ``xmbhold`` outrun. The
hold-off sink is now 0.25 uA, so the bypass closes at about 30 uA of pass
current, under the 36 uA that the slowest ramp puts into 200 pF. Its first
two forms are in ``failure-bypass-hold``. The detector that opens the bypass
now asks for half the replica current instead of 3/4, and ``bypass_open``
holds the switch open in regulation over every mismatch sample (PA1 below).

The rows on the climb, worst value and corner, against the revision before
this change (dec2046, with ``ldo_ota`` and ``ldo_comp`` extracted; the
``climb`` bench run on it in its first form, with a 20 ns step, and
``recovery_fall`` read with the overload post of this revision from its
``overload`` waveforms):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Row
     - Before
     - Now
   * - ``climb_fall``: 24 kohm start-up, EN pulse and VIN dip to 2.5 V at
       mid-climb
     - 4.26 mV (tt); 3.87 mV (ff_3v6_m40)
     - 1.94 mV (ff_3v6_m40)
   * - ``recovery_fall``: climb after the 1 ohm short at 2 mA and 50 uA
     - 37.8 mV (ss_3v0_m40, 50 uA); 15.5, 10.6, 5.1 and 3.3 mV at
       ss_3v0_105, ff_3v6_m40, ff_3v6_105 and tt
     - 0 at every corner and both loads

With the extracted blocks of this change the VIN dip case first rang at
5 MHz at ff_3v6_m40, which a redraw of the straps of the nulling mirror
removed (``failure-mirror-coupling-ring``). In a scratch run of the 24 kohm
start-up at tt on the schematic, the hand-over from the bypass to Mz still
rings for a few damped cycles, about 65 mV peak to peak on the pass gate,
with no fall of VOUT.

Faults of the layout plan
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Id
     - Fault of the plan
     - Built in this change
     - Covered by, or left open
   * - LP1
     - No row sees the resistance of the straps, and replicas tapping vq away
       from the array read high.
     - Inside ``ldo_pass``: every replica sits on the array's own vq straps,
       and the drain and vq buses have the budgets of the table above.
     - The table above. The divider's Kelvin sense of VOUT at the pin and the
       straps of the top are open for the top's stage.
   * - LP2
     - Replicas of another finger width, in other blocks, cannot match the
       array.
     - Every replica is one or two 5 um fingers of the array; the ratios are
       retrimmed.
     - ``replica_ratio`` of ``ldo_pass``, ``null_tracking``, ``limit_onset``,
       ``short_current``, ``phase_margin``
   * - LP3
     - The op check reads device currents, which extraction renumbers.
     - The check reads VOUT, ss, the input, output and set load currents, and
       refuses a draw outside 50 to 400 uA.
     - Every .ac and .noise bench, now on the extracted pass block;
       ``tests/test_opcheck.py`` and ``tests/test_fallback.py``
   * - LP4
     - LVS of the whole IP fails on the ideal wire loads of ``ldo_loop``.
     - Nothing.
     - Open for the top's stage. ``ldo_loop`` holds five more wire-load
       estimates, on the replica drains between ``ldo_pass`` and the blocks
       that read them.
   * - LP5
     - CI time with the limit's mismatch runs.
     - The limit's 30 samples run from ``bench/limit_mismatch.sp`` at
       ss_3v0_m40 (both rows) and ff_3v6_105 (short current), about 2.5 CPU-s
       a sample; the configurations run side by side; the slow fallback test
       runs in 33 s instead of 225 s.
     - ``make test`` of this revision, run whole, took 15 min 44 s on 8
       cores and 72.3 CPU-minutes, of which the simulations of the sign-off
       took 62.9; the four configurations ended SIGNOFF PASS. ``.ci/run`` in
       a clean clone of the same design, with an empty HOME, took 16 min
       38 s with the same figures, and its simulations 63.6 CPU-minutes
       (``run_time.rst``, from that run)

Review of the pass array
~~~~~~~~~~~~~~~~~~~~~~~~

The finished change had one independent reading for faults between its
parts, made by a separate agent session with the netlists, benches,
measurement scripts, layout scripts, documents and the folders of a sign-off
run of the change before the fixes below. It ran plain ngspice on copies of
that run's decks (mismatch samples of the regulation bench at ss_3v0_m40 and
ff_3v6_m40, the stability bench with one sample's draw, the overload and
climb benches with a 4 ns step) and did not run DRC, LVS, the test suite or
the other corners for PA1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - PA1
     - At 50 uA the bypass stayed closed in regulation in four mismatch
       samples at ss_3v0_m40 and two at ff_3v6_m40, since the detector's
       3/4 threshold lies within the mismatch of two weak-inversion pairs.
       One sample's margin at 50 uA was 38.2 deg.
     - Serious
     - ``xmn3`` asks for half the replica current
       (``failure-bypass-detector-mismatch``).
     - ``bypass_open`` over 30 samples at every corner, which fails with the
       3/4 detector
   * - PA2
     - ``replica_ratio`` reads 1 on any correct layout, since the drains are
       held at one voltage and the extraction holds capacitance only, and its
       comment claimed that the limit's margins absorb a 5% error.
     - Moderate
     - Comment corrected. The row is kept as a guard against a replica drawn
       at the wrong width or on the wrong net, and the README says so.
     - ``replica_ratio``
   * - PA3
     - The patched line of the limit's planted fault kept the comment of the
       original.
     - Minor
     - Comment of the patched line corrected.
     - ``limit_threshold_double_width``
   * - PA4
     - ``make signoff`` alone did not re-merge the extraction of ``ldo_pass``,
       so a strap change that keeps LVS could be simulated from an old merge.
     - Minor
     - ``signoff`` now depends on ``merged``. CI runs both in ``make test``.
     - ``make test``
   * - PA5
     - The merge script claimed that m keeps the mismatch spread, while the
       kit's W and L draws ignore m.
     - Minor
     - Comment corrected: the merge makes the pass device's spread wider,
       never narrower.
     - None needed
   * - PA6
     - After the release of a short VOUT jumps to about 0.37 V, sags by 123
       to 178 mV while the soft-start catches up, and then climbs.
       ``recovery_fall`` opens at half the final value and does not see the
       sag.
     - Minor
     - Kept, since VOUT stays far below its final value and rises once ss
       passes it. The datasheet states the jump and the sag.
     - ``release_peak``, ``recovery_fall``
   * - PA7
     - The layout fault of ``ldo_pass`` is caught by the missing nrep3 label
       rather than by the device's source net.
     - Minor
     - Kept. The slip puts the source on vq, as the other replicas have it,
       and LVS refuses it either way.
     - ``pass_bypass_replica_on_vq``

Beyond the faults, the reading re-merged the extraction and found the same
netlist byte for byte, with 250 pass fingers, replicas of 1, 2, 2 and 1
fingers and 40 dummies. With a 4 ns step ``recovery_fall`` stayed 0 at
ss_3v0_m40 and ff_3v6_m40 with the bypass switching once, and the climbs
showed no ring after the 98% point. The IP's own draw over 270 operating
points lay within 67 and 298 uA, inside the 50 to 400 uA of the check.

The limit's mismatch row is met with little room. The short current with 30
samples runs from 3.11 mA (ss_3v0_m40) to 7.82 mA (ff_3v6_105) against 3 to
8 mA, and from 3.01 to 7.96 mA in the run before the fix of PA1, which drew
other random numbers for the same devices. The spread comes from the bias current over corners and from the
mismatch of the one-finger sense replica against its sink.

Datasheet statements on brown-out
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - DS1
     - The datasheet claimed regulation down to the falling threshold, where
       the extracted vin_ramp run gives VOUT of 0.98 to 1.06 V, and named
       3.6 V for the follower's 100 ns return to 3.3 V.
     - Minor
     - Corrected.
     - ``uvlo_fall_vout_v``, printed
