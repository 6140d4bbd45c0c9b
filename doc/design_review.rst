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
     - Every .ac and .noise bench prints vout, ss, the pass, output, load and
       bias currents, and gives no figure unless vout is within 2%, ss is at
       least 0.25 V above VREF and the load capacitor carries under 1% of the
       pass current. The benches also lengthen ngspice's fallback to 60 us.
     - ``tests/test_fallback.py`` forces a 6 us fallback with a 1 us supply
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
       ss at least 0.25 V above VREF, currents balanced within 1%.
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
     - None. Three attempts with a supply-edge feedforward to the pass gate
       missed (FF1 to FF6 below), so the row is out of reach and the datasheet
       limits VIN edges to 1 us (``failure-fast-vin-edges``).
     - ``vin_ramp`` dips from 3.3 V to 2.5, 2.0, 1.5, 1.0 and 0 V with 100 ns
       edges at every corner, under ``vin_fast_edge_peak`` (unmet, recorded as
       out of reach) and ``vin_ramp_settle``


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
