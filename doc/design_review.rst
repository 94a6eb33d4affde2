Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the
specification and working concrete cases through it by hand and with
ideal-loop arithmetic. A second reading of the plan added case 14. Cases 15 to
21 come from a review of the first landed modulator, which read its netlists
and the raw files of a whole sign-off run edge by edge. Case 22 comes from the
first sign-off run with the extracted first integrator, and cases 23 and 24
from a review of that landing, which read the changed netlists, benches and
configurations and ran the whole modulator in held-out sequences. Case 26 comes
from a review of the complete specification's landing, with a clean-clone run
restricted to two cores. The table holds every
fault that was shown with a failing case, the fix taken, and the bench or run
that covers it now. Where the part that a case concerns does not exist yet,
the case stands in ``signoff/pending`` and the cover named here comes with
that part.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - OTA2 sized for 230 MHz crosses over where the pole of R2 parallel Rz
       with the virtual-ground capacitance (15 to 30 fF) sits, so the
       differential loop of the second integrator keeps only 34 to 52 degrees.
     - breaks the phase-margin row of the second integrator
     - OTA2 set near 80 MHz by its phase margin with the virtual-ground
       capacitance drawn into the schematic (resistor ends, gates, DAC2 and
       reset drains, wiring). Rz is 44 kOhm. The lag of the proportional path
       is left to the model as excess delay.
     - ``integrator2_loops`` (pm_diff_deg) at every corner
   * - 2
     - Only full scale is a resistor ratio. The loop coefficients follow RC,
       which is 0.78 of typical at fast and 1.32 at slow_hot, so with the
       first values v2 peaked at 0.28 V per side at typical and up to 0.97 V at
       fast.
     - breaks the 0.25 V swing, and about 9 dB of SNDR at fast
     - Typical placed at 1.15 times the nominal coefficients (C1 9 pF,
       C2 0.83 pF, Rz 44 kOhm, I2 0.53 uA).
     - ``modulator`` prints v1 and v2 peaks per side at every corner. The
       model's swing sweep comes with the model.
   * - 3
     - A standard PMOS input pair in the bias OTA at a 0.5 V input has no tail
       headroom at the slow corner.
     - breaks the bias at slow
     - pfet_01v8_lvt input pair.
     - ``bias_loop`` and ``bias_startup`` at slow, ``wake`` at every corner
   * - 4
     - The wake steps are sequential (VCM, then CMFB), 1.8 us against 2 us,
       and 1.8 times the bias OTA's offset lands in VCM.
     - costs the wake margin
     - VCM is made in the bias branch by a resistor ratio and settles with
       the bias, the OTAs follow. A common-mode budget of 5 mV for VCM and
       3 mV for the CMFB residual.
     - ``wake`` at every corner, printing the final common modes
   * - 5
     - The decimator counted its 41 cycles from an asynchronous enable, so
       the first counted bit could come before 2 us.
     - breaks the meaning of the valid flag
     - Enable is synchronised by two flip-flops and the count starts at the
       synchronised edge.
     - ``decimator``: every case raises enable at eight phases of the clock
       period, and checks that valid rises on the 512th rising edge after the
       synchronised edge; row decimator_failures
   * - 6
     - The phase-margin rows need the differential, CMFB and bias loops
       broken for a probe, but those loops close inside cells, and a probe
       inside a drawn cell fails LVS. The noise bench's DC servo has the same
       problem.
     - leaves five rows without a measurement
     - Each loop's break point is a pair of cell ports that the top level
       joins, and the virtual grounds are probe ports.
     - ``integrator1_loops``, ``integrator2_loops``, ``bias_loop`` and
       ``noise`` insert their probes at the break ports. The drawn first
       integrator labels every break and probe port on metal, and
       ``signoff run signoff/integrator1.toml`` matches it to its schematic
       with those pins (lvs).
   * - 7
     - .noise referred to one input pin reads twice the differential figure.
     - lesser
     - The noise bench refers to a differential input source.
     - ``noise``
   * - 8
     - OTA1's DC gain was stated with R2 alone as the load. The CMFB sense
       resistors load it too, and their capacitance sits in the CMFB loop.
     - lesser
     - Every load is in the schematic and the bench.
     - ``integrator1_loops`` (pm_cm_deg)
   * - 9
     - The kit's res_high_po model has no voltage coefficient and no flicker
       noise.
     - lesser
     - Wide units for Rin and Rbias. The noise figure and the datasheet state
       that neither effect is simulated.
     - none by simulation; stated in the datasheet
   * - 10
     - Power-down and start-up could drive the same gate in sleep.
     - lesser
     - The start-up path is disabled in sleep.
     - ``wake`` prints the sleep current
   * - 11
     - U falls to about 11 mV at slow_hot, so quantizer hysteresis matters
       more.
     - lesser
     - The quantizer bench prints the hysteresis for the model.
     - ``quantizer``
   * - 12
     - At half scale the bit pattern is not strictly periodic, so model and
       transistors may differ by 1 or 2 ones in 256.
     - lesser
     - Accepted as margin within the 0.015 agreement.
     - the agreement goals (pending with the model)
   * - 13
     - CI time.
     - lesser
     - Rows with mismatch samples run at typical only.
     - the CPU times in the design notes
   * - 14
     - The power manager lowers enable and stops the clock for sleep. The
       decimator's enable synchroniser receives no edge and keeps its ones, so
       after wake the 41-cycle wait and the filter fill do not restart, and
       the next strobe flags as valid a word that mixes bits from before
       sleep with bits from the wake transient. A bench with a free-running
       clock passes.
     - breaks the meaning of the valid flag
     - Enable low clears the synchroniser, the wake counter and the valid
       flag asynchronously, with the release synchronised to the clock.
     - ``decimator``: cases with the clock stopped low and stopped high before
       enable falls and restarted after it rises, and a 5 ns enable pulse with
       no clock edge; row decimator_failures, and the planted fault (the wake
       counter cleared only on a clock edge) that the row catches
   * - 15
     - Under Gear integration with a 2 ns step limit the StrongARM resolved
       against 570 mV at its own inputs (v2 at -225 mV, typical, -0.5 of full
       scale, rising edge 110 after enable), because the gated clock's edge
       fell inside one 0.24 ns step. Up to 12 such decisions per run, and the
       v2 swing of 0.39 V per side that followed, were numerical.
     - serious, every transient figure
     - The step control of every bench with the quantizer in it was chosen
       against a 0.1 ns run, decision by decision (design notes, whole
       modulator).
     - ``modulator`` and ``powerup`` print wrong_decisions, held at 0 by the
       project's rows decisions, decisions_mismatch and powerup_decisions on
       every run; known-answer tests of the count
   * - 16
     - At a power-up with enable already high the sequencing flip-flops were
       cleared only by enable low, so reset could stay low for good and leave
       the DAC1 reference unset, or fall after a random count before the bias
       had settled.
     - serious, the main function after some power-ups
     - The bias cell gives a bias-good flag that is low from the start of any
       supply ramp. The sequencing is cleared while enable or bias-good is
       low and releases reset a fixed count of clock edges after bias-good.
     - ``sequencing`` power-up cases with the flip-flops forced either way;
       ``modulator`` supply-ramp cases with the last flip-flop forced high and
       low, which must convert
   * - 17
     - The held DAC1 gate set the DAC1 weight by timing and die temperature
       (-2.03% at slow, +0.80% at typical when reset fell, about 0.2%/K while
       held) and froze one sample of the bias noise at each wake.
     - serious, DAC1 weight no longer a resistor ratio
     - The hold was removed. DAC1 follows a quiet reference continuously, and
       its diodes sit under copies of the output cascodes, so the full scale
       is vref times the ratio of Rbias to Rin.
     - ``dac1`` (full-scale error and its change for a 10 K step, rows of the
       project's own configuration at every corner) and ``noise`` with the
       reference as it is during conversion
   * - 18
     - The VCM sigma was 8.4 mV over 40 seeds, plus 1 to 3 mV of systematic
       error, against the wake row's 10 mV window. Three of six seeded wake
       samples never became valid.
     - serious, wake under mismatch
     - The bias OTA, its mirrors and the VCM ratio were sized for a VCM
       sigma of 1.6 mV with the loop kept at 55 degrees or more. The
       integrators' own current-mode CMFB then left 5.9 and 9.1 mV of
       common-mode sigma, so each gained a slow, high-gain trim around it,
       which brings both to about 2 mV.
     - ``wake`` with 6 samples (locked row wake_mismatch); the 30-sample runs
       of ``bias_loop``, ``integrator1_loops`` and ``integrator2_loops`` in
       the design notes
   * - 19
     - The reset interval was counted from the first clock edge after enable,
       so a clock that restarted 0.78 us after enable broke the 2 us wake
       limit, while the bias itself had settled within 0.85 us.
     - serious, wake in that sequence
     - The count starts at bias-good. The README states how soon the clock
       must run after enable.
     - ``wake`` with a late clock start, held by a row of the project's own
       configuration
   * - 20
     - Power-down left the OTAs' inner nodes floating, so the sleeping
       operating point converged only through gmin stepping or the transient
       fallback and wake started from an arbitrary state.
     - lesser
     - Every node that would float in sleep is tied to the rail that keeps
       its devices off, and the quantizer's latches are forced to a zero.
     - an operating point of the sleeping modulator solved at two gmin values
       (design notes); ``wake`` prints the sleep current at every corner
   * - 21
     - The sequencing counter's flags were clocked by ripple outputs, so under
       mismatch reset fell on the 20th gated edge instead of the 24th.
     - serious, reset released early
     - The sequencing is one synchronous register on the gated clock.
     - ``sequencing`` at every corner and with 6 mismatch samples, rows of the
       project's own configuration
   * - 22
     - In sleep, the first integrator's pbias and vcn form a latch through
       XMvcns and XMprefk that the minimum ties do not break. A mismatch
       sample of the wake bench on the extracted netlist started from it
       with 586 uA of sleep current, and the sleeping modulator started from
       that state at slow drew 411 uA.
     - serious, sleep current
     - prx is tied to vdd in sleep in both integrators, so that XMprefk has
       no source below its gate. Every loop through two tied gate lines in
       both integrators, the bias cell and the quantizer was listed, and no
       other one closes.
     - ``sleep`` sequence 3 (both integrators started latched) at every
       corner and on the six mismatch samples, rows ``sleep_current`` and
       ``sleep_current_mismatch``; the wake after it, row
       ``wake_after_sleep``
   * - 23
     - The clock gate takes enable only while its clock is low. With the
       clock stopped high and enable then lowered, the gated clock stays high,
       the StrongARM's clocked tail fights its sleep tie and the SR latch can
       turn a NAND pull-up on against its tie. The gate's latch can also
       power up open with enable low and the clock idling high. With the
       former clocking cell, the ``sleep`` bench at fast drew 126 uA after
       the clock stopped high and 370 uA after such a power-up.
     - serious, sleep current in an allowed sequence
     - An and2_4 after the gate forces the quantizer's clock low while enable
       is low. The README states that the clock may stop at either level.
     - ``sleep`` sequences 1 (clock stopped high), 4 and 5 (power-up with
       the clock high and the gate's latch open or closed), rows
       ``sleep_current`` and ``sleep_current_mismatch``; the wake after
       sequence 1, row ``wake_after_sleep``
   * - 24
     - The landed continuous-integration run took 95 minutes on the slower
       host against the 120 minutes after which a submission does not land,
       before the model, the decimator bench and the routed flow are added.
       Device evaluation is 65% of a modulator run.
     - serious, landing
     - KLU in every transient bench but dac1, shorter own windows (powerup,
       wake), and time-outs from the slowest host with patience 1. The
       benches of the landed configuration now cost 0.61 of their former CPU
       time, and 0.75 with the new sleep bench. The half aimed at is out of
       reach without bypass, which moved v2 by 15 to 23 mV from a 0.1 ns
       run; this stands in ``signoff/pending`` as run_cost.
     - the CPU-time table of the design notes, from one run of each bench
       before and after on one host; the clean-clone run recorded there
   * - 25
     - A held-out sine on the landed extracted design read 65.5 dB at slow,
       set by a second harmonic at -67.2 dBc, against 84.3 dB for the ideal
       loop. bit and bit_b came from different paths of a single-ended slave,
       so the DAC pairs switched at different moments for rising and falling
       bits, and each transition left charge of the same sign (740 ppm of a
       full-scale cycle at typical, 1229 ppm at slow), which the transition
       density turns into a second harmonic.
     - serious, the SNDR of the transistor loop
     - The slave is two mirrored halves with a weak cross-coupled keeper and
       equal buffers, so that every transition is the mirror of the one
       before, and each drawn DAC1 switch is a group of its own, so that bit
       and bit_b couple alike to the DAC's shared nodes. The error is 26 ppm
       at typical and 88 ppm at slow with the extracted first integrator.
       The decision check centres its 5 mV band on each mismatch sample's
       fitted trip point.
     - ``transitions`` at every corner, rows transition_error and
       transition_skew; ``sine`` (make sine) before and after in the design
       notes: second harmonic -66.0 to -83.3 dBc at slow and -72.6 to -82.1
       dBc at typical, the third at -78.5 and -78.7 dBc, which stands in
       ``signoff/pending``; tests of the fit and of the centred band
   * - 26
     - ``.ci/run`` on a clean clone restricted to two cores
       (``taskset -c 0,1``) took 4,946 s (82 minutes), with a summed run
       time of 9,280 s, 87% of it in whole-modulator benches whose every
       Newton iteration evaluated 562 MOSFETs, 242 of them the clocking
       cell's standard cells. The machine kind is documented with two cores,
       so a host twice as slow would not land.
     - serious, landing
     - The sequencer is a four-stage Johnson counter of own static
       flip-flops (102 MOSFETs in place of 196 in seven dfrtp_1), the
       whole-modulator benches step at 0.8 ns with trtol 5, the converting
       sleep sequences at 5 ns, and the power-up count and the wake tail are
       shorter. Time-outs are 1.5 times the slowest run of the two-core run.
       A 0.8 ns step with trtol 5 made the same decisions as 0.1 ns to the
       first near tie at every corner and input but moved the slow sine by
       0.84 dB, so it is not kept. The two-core run is about 67 minutes by
       estimate, above the 60 aimed at, and stands in ``signoff/pending`` as
       run_cost.
     - the clean-clone runs on two cores of 7318378 (2026-12-22 23:04 UTC)
       and on eight cores of b1979c3 (2026-12-23 00:13 UTC), and the
       decision-by-decision table against 0.1 ns, all in the design
       notes (CPU time, Two cores); rows sequencing_edges and their power-up
       and mismatch cases, sleep_current and wake at every corner
   * - 27
     - Cleared only by enable, the decimator powered up with enable high
       kept unknown outputs or raised valid early.
     - serious
     - The clocking cell's ready, low until release, joins enable at the
       synchroniser's clear.
     - decimator bench, enable-high starts
   * - 28
     - The datasheet gave the fast corner at -40 C, an overload rule beyond
       its run, and offset_sigma as exact.
     - minor
     - Fast corner at 85 C, the rule bounded to its case, offset_sigma said
       to read low.
     - the datasheet
