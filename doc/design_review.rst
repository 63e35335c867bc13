Design review
=============

The table follows every finding of the *Design review of the generator and
ADC plan* into the design. Each row gives the failing case that the review
showed, the change made to the design and the testbench or run that covers it.

The replica cell, its testbench and the deep n-well island are built. The
replica bench measures ``target_offset_pct``, ``kcpr_nw`` and ``kcpr_pw`` on
the extracted netlist through ``signoff run signoff/bbgen.toml``. No finding is
covered by its testbench yet, because each covering run needs a part that is
not built. The last column names that part, and the studies that were run on
the parts that exist.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - DR-1
     - blocking
     - At sf with VPW at its floor and PSLOW set, the in-band sensor move
       pushes the delay out of band on the short side, where the only move is
       blocked. The loop parks short and LOCK never asserts. fs has the same
       trap at its clamps.
     - Four block flags and the replacement rules. The sensor pair moves only
       when both halves are free, and a blocked fast-well reverse move passes
       to the slow well.
     - A control-logic bench over every threshold state, delay state and
       block flag, and the loop bench at sf and fs with LOCK asserted. Not
       built yet. The pump control brings the first and the whole generator
       the second.
   * - DR-2
     - blocking
     - A cascoded nfet_g5v0d10v5 sink reaches 0.73 to 0.87 of its current at
       VPW = 0.10 V, so the pump mismatch is 13% or more at every corner.
     - Replica-biased pumps. The P-well pump is not used below 0.05 V, where
       the keeper holds the well.
     - The pump bench over 0.05 to 0.40 V and 0.80 to 1.95 V at all corners
       and 40 mismatch samples, with the stretch figure from 0.02 to 0.05 V.
       Not built yet. It comes with the pumps.
   * - DR-3
     - blocking
     - The DAC (0.7 pF or more) sampling an 8 pF well after a change of SEL
       lifts VPW by up to 0.29 V, above 0.40 V at fs. The first conversion
       from reset reads 47 LSB low.
     - A unity-gain buffer in 3.3 V devices between the mux and the DAC, with
       an input capacitance below 16 fF.
     - The readback bench with a SEL change in each direction, printing
       ``kickback_mv`` on an 8 pF source. Not built yet. It comes with the
       ADC.
   * - DR-4
     - major
     - Clamps at fixed fractions of the supplies leave 9 mV of room at ss,
       −40 °C and 1.14 V, where the steps grow from 17 mV to 47 mV. At ff,
       125 °C and 3.63 V only 17 mV is left below 1.95 V.
     - Thresholds from a bandgap ladder (0.37 V, 0.84 V, 1.88 V, floor
       0.05 V), a switched-capacitor divider for VNW, clamps that end the
       pulse in progress and a pulse cap biased from the bandgap current.
       The largest step stays below 20 mV at every corner.
     - A clamp bench at ss_cold and ff_hot that drives each well into each
       clamp and prints the extreme well voltage and the largest step. Not
       built yet. It comes with the clamps and the bias.
   * - DR-5
     - blocking
     - A floating P-well is pulled about 3 mV below VSS through its junction
       to the deep n-well when VNW moves, so the ``vpw_floor`` row fails at
       sf.
     - A keeper parks VPW at a 5 mV ladder tap whenever it is below the
       0.05 V floor and no forward move is wanted. R2-1 changed this rule.
     - The loop bench at sf and tt printing ``vpw_min_v`` and
       ``vpw_forward_mv``. Not built yet. The keeper comes with the clamps and
       the run with the whole generator. The island that forms the junction
       is built.
   * - DR-6
     - blocking
     - A plain inverter after the pass nfet never switches at fs and zero
       bias (its input stops at 0.615 V). The fs balance point (about 0.33 V
       and 1.75 V) lies on the N-well clamp, so row 3 fails or the loop
       stalls.
     - Skewed sensing inverters with level restorers. The balance loci at sf
       and fs are mapped before the loop is sized, and the balance point is
       kept at least 50 mV inside both clamps.
     - The sensor bench at every corner over a grid of VPW and VNW, with the
       balance locus plotted in the datasheet. Not built yet. It comes with
       the sensors.
   * - DR-7
     - blocking
     - The CI table summed to 52 minutes without the fault runs. A
       680-transistor proxy ran 2 µs in 4 to 6 minutes with a 0.1 ns and a
       1 ns print step, so the 12 µs loop run would take about 30 minutes a
       corner.
     - A CI budget with the faults counted, rows 3, 5 and 6 taken from one
       loop run, and 6 minutes a corner for the loop run on the extracted
       netlist. The levers are a small digital path, LOCK after 8
       comparisons, ngspice options within 1% of a default run and the
       corners in parallel.
     - The replica bench uses a 1 ns print step and CI prints its own elapsed
       time. The bench caps the internal step at 0.1 ns, because a 1 ns
       internal step read the delay 0.8 ns long. The loop run time on the
       extracted netlist is not measured yet, because the loop is not built.
       The first loop run records the time of each part of ``signoff run``.
   * - DR-8
     - major
     - With the PFD armed at the second P period, the 273 ns replica edge at
       ss, −40 °C and 1.14 V is paired with the falling edge of P at 300 ns.
       The delay reads 27 ns short and the wells move the wrong way.
     - The PFD is armed at reset release with the replica output low. A
       tri-state PFD then pairs the edges correctly below 300 ns.
     - A PFD bench with a delay of 2.7 periods, and the loop bench once at the
       ss_cold crossing. Not built yet. The PFD and reset bring the first and
       the whole generator the second.
   * - DR-9
     - minor
     - The sensors were on VDDR, so the power row left them out although only
       the replica is excluded.
     - The sensors are supplied from VDD.
     - The loop bench's ``power_uw`` over VDD and VDDH. Not built yet. It comes
       with the sensors and the whole generator. The replica cell is built
       with VDDR as its own supply port.

Second round
------------

The second review of the plan found R2-1 to R2-6 by reading alone. Each case
was run here as far as the built parts allow: the replica on its extracted
netlist with ``signoff sim signoff/bbgen.toml replica --corner NAME`` and the
study decks of ``make study`` (``benches/buffer_headroom.sp`` and
``benches/replica_sag.sp``). Every case holds for the plan, and the plan
carries each fix. The parts that the covering runs need are not built, so
each case stays in ``signoff/pending`` under its ``hilowell:case`` row.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - R2-1
     - blocking
     - A die with a zero-bias delay 2.5 ns long locks near VPW = 43 mV. A
       keeper that closes whenever VPW is below 0.05 V and no forward move is
       wanted pulls it back to 5 mV every few comparisons, so LOCK never
       rises and VPW ripples by about 38 mV.
     - The keeper closes at reset and when a P-well reverse move is wanted
       below 0.02 V (R3-4), and opens at the next P-well forward move.
     - The control bench with a P-well resting near 30 mV, and the loop case
       at tt with CLK at 10.2 MHz, which must lock with VPW between 20 mV and
       50 mV. Not built yet. They come with the control and the whole
       generator (``hilowell:case:keeper_rest``). No simulation of the built
       parts shows the case.
   * - R2-2
     - major
     - An fs die locked near VPW = 0.33 V and VNW = 1.75 V sees VDD and VDDR
       sag by 5%. VPW reaches its 0.37 V clamp, NSLOW blocks every other move
       and the delay stays long with VNW still reverse-biased.
     - With the slow well at its forward clamp and the delay long, the fast
       well moves toward zero bias while VNW is above VDD, flagged by a
       comparator through the VNW divider.
     - The control bench case with VPW at its clamp, and the loop case at fs
       with VDD and VDDR stepped down by 5% after LOCK. Not built yet
       (``hilowell:case:vdd_step_after_lock``). ``make study`` ran the
       extracted replica at fs. At the planned lock point the sag lengthens
       the delay from 101.17 ns to 123.52 ns, which is 22.4 ns rather than
       the 8 ns of the case. With VPW at 0.37 V and VNW back at VDD the delay
       is still 104.38 ns. The fix is therefore not enough, and finding H-1
       below remains open.
   * - R2-3
     - blocking
     - The readback row needs inputs up to 2.5 V with VDDH at 2.97 V at
       ss_cold, where a pMOS input pair in g5v0d10v5 devices is off.
     - Complementary nMOS and pMOS input pairs and an output stage that
       covers 0.05 V to 2.5 V at VDDH = 2.97 V, with the multiplexer node
       below 16 fF.
     - The readback bench over 0.05 V to 2.5 V at every corner. Not built
       yet (``hilowell:case:buffer_input_range``). ``make study`` ran one
       pfet_g5v0d10v5 and one nfet_g5v0d10v5 of W 10 µm and L 1 µm at ss and
       −40 °C. For 0.1 µA per µm the pfet needs 1.19 V of source-gate voltage
       and the nfet 0.89 V of gate voltage. With the pfet's source at 2.97 V
       and its gate at 2.5 V, and with the nfet's gate at 0.05 V, each
       carries no more than the 3 pA that gmin leaves, so a single pair is
       off at either end of the range.
   * - R2-4
     - blocking
     - A 50 ns reset in operation lets the replica edge in flight reach the
       newly armed PFD, which then pairs every later edge with the wrong
       period, drives VNW to its reverse clamp and never locks again.
     - Every reset is stretched inside the block to 20 rising edges of CLK
       (2 µs) after RESET_N rises.
     - The pfd bench with a 50 ns reset in operation and the loop case with a
       50 ns reset after LOCK at tt. Not built yet. They come with the reset
       stretch and the whole generator (``hilowell:case:short_reset``). The
       replica bench now runs to 500 ns. The longest extracted delay is
       310.88 ns at ss_cold (325.6 ns with VNW 50 mV above VDDR), so the
       stretch flushes the chain at every corner.
   * - R2-5
     - major
     - A negative P-well pump, planned to close row 3 at sf in a later
       release, needs VPW below 0 V and would fail ``vpw_floor``. Within the
       allowed range the study finds no balance at sf.
     - The negative pump is removed from the plan. Row 3 at sf stays pending
       under the out-of-reach rule, with the gap mapped by the sensor bench,
       three recorded attempts and the best figure printed. No attempt may
       lower a sensor's slope against its own well.
     - The sensor bench's gap over the allowed VNW range at sf, and the loop
       run at sf. Not built yet (``bbgen:spec:sensor_gap_sf``). They come with
       the sensors and the whole generator.
   * - R2-6
     - major
     - The readback bench made one conversion per input from a DC solution in
       which the multiplexer node already sat at the selected source. A SEL
       change from VNW at 1.88 V to VPW at 0.05 V with 100 fF on that node
       moves VPW by about 23 mV, and the 5 mV kickback row would still pass.
     - The readback bench converts a high source and then a low one after a
       change of SEL, and the reverse, both on 8 pF, and takes the kickback
       from just before the change to the end of the conversion.
     - The readback bench. Not built yet
       (``hilowell:case:sel_change_kickback``). By charge sharing,
       1.83 V × 0.1 pF / 8.1 pF = 22.6 mV, which confirms the case.

Project findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - H-1
     - major
     - At fs a 5% sag of VDD and VDDR after LOCK cannot be absorbed while the
       fast well stays within 10 mV of VDD. With VPW at its 0.37 V clamp and
       VNW at VDD the extracted replica takes 104.38 ns, 4.4 ns beyond the
       target and outside the ±1 ns band, so LOCK cannot return as the R2-2
       loop case expects. Only a forward move of VNW (about 0.15 V below VDD
       at 29.5 ns/V) would bring the delay back.
     - None yet. The plan must choose between a forward VNW move under a
       sag, which the fast-well rule forbids, and a loop case at fs that
       expects LOCK low during the sag. The specification's rows run at
       nominal supplies, so none of them fails.
     - ``make study`` (``fs_sag_best_delay_ns``). The loop case stays pending
       under ``hilowell:case:vdd_step_after_lock``.
