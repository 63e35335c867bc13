Design review
=============

The table follows every finding of the *Design review of the generator and
ADC plan* into the design. Each row gives the failing case that the review
showed, the change made to the design and the testbench or run that covers it.

The replica, the deep n-well island, the two threshold sensors and the timing
logic (divider with the reset stretch, PFD with the middle-tap flag and the
threshold comparator) are built. The replica bench measures
``target_offset_pct``, ``kcpr_nw`` and ``kcpr_pw``, the sensor and lock-point
benches measure the sensor delays, gaps, slopes, balance loci and the fs lock
point, and the logic, pfd and thcomp benches the logic cells, the pairing of
the PFD and the comparator's flags, all on the extracted netlists through
``signoff run signoff/bbgen.toml`` and ``make sensors``. The loop model
(``make loop-model``) runs the rule table on those benches' tables at every
corner and sizes the pump control before it is drawn. Most
findings are not yet covered by their testbench, because the covering run
needs a part that is not built. The last column names that part, and what the
built parts have shown.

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
     - The control bench: ``control_rules`` sets every threshold state, delay
       state and combination of the six flags on the extracted rule table
       (768 operating points) and finds no point whose switch outputs differ
       from the loop model's rule table at tt, and ``control_pulses`` and
       ``control`` run the moves at tt, ss and ff and on the divider at tt
       (``doc/control.rst``). The loop bench at sf and fs with LOCK asserted
       needs the whole generator, not built yet. The loop model of ``make
       loop-model`` (``doc/loop.rst``) applies the four flags and the
       replacement rules to the benches' tables: at sf VPW stays at the
       keeper tap with PSLOW set, every pair move is blocked at the P-well
       floor, the delay enters the band at comparison 13 and LOCK rises at
       28. At fs LOCK rises at 35 and never falls.
       ``tests/test_loopmodel.py`` checks each replacement rule and a pair
       move blocked on either half.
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
       ``vpw_forward_mv``. Not built yet. The keeper comes with the clamps
       and the run with the whole generator. The island that forms the
       junction is built. The loop model of ``make loop-model``
       (``doc/loop.rst``) spreads each step over both wells through that
       junction (0.847 pF of the P-well's 8.847 pF, so a floating VPW follows
       9.6% of a VNW step), and with the keeper closed at reset VPW stays at
       5 mV at tt and sf, which gives ``vpw_min_v`` 5 mV and
       ``vpw_forward_mv`` 5 mV at sf.
   * - DR-6
     - blocking
     - A plain inverter after the pass nfet never switches at fs and zero
       bias (its input stops at 0.615 V). The fs balance point (about 0.33 V
       and 1.75 V) lies on the N-well clamp, so row 3 fails or the loop
       stalls.
     - Skewed sensing inverters with level restorers. The balance loci at sf
       and fs are mapped before the loop is sized, and the balance point is
       kept at least 50 mV inside both clamps.
     - The sensor bench (``benches/sensors.sp``) at every corner over VPW
       0 V to 0.40 V and VNW 0.80 V to 1.95 V, with the loci plotted in
       ``doc/sensors.rst`` by ``make sensors``. The sensing gates are a nand
       and a nor with the launch (finding H-2), and every sensor switches at
       every grid point of the 27 °C corners. DR-12 replaced the 50 mV
       margin. On the loaded lock-point bench the island's fs lock point lies
       29.3 mV inside the P-well clamp and 176.9 mV inside the N-well clamp
       (``fs_balance_inside_clamp``).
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
       The sensor benches stop each run once both edges have come, and their
       runs at tt, sf, fs, ss and ff and the lock-point run at fs took 19 s
       of the spec group in a 22 s ``signoff run``. The pfd bench
       (``benches/pfd.sp``) runs the extracted divider, PFD and replica with
       266 logic transistors at a 0.2 ns maximum step, and its 9.14 us run
       took 127 s at tt and 117 s at ss_cold in a whole ``signoff run``,
       about 13 s per simulated us. The thcomp bench needs a 0.05 ns step
       and took about 12 minutes a corner there (finding H-7). A
       0.3 ns step put up to 0.34 ns of error on its pulse widths at schematic
       level, so the loop bench must use 0.2 ns too.
   * - DR-8
     - major
     - With the PFD armed at the second P period, the 273 ns replica edge at
       ss, −40 °C and 1.14 V is paired with the falling edge of P at 300 ns.
       The delay reads 27 ns short and the wells move the wrong way.
     - The PFD is armed at reset release with the replica output low. A
       tri-state PFD then pairs the edges correctly below 300 ns.
     - The pfd bench with a delay of 2.7 periods from reset release, and the
       loop bench once at the ss_cold crossing. The pfd bench reads every
       comparison at 271 ns to 283 ns long at tt and ss_cold (``pfd_long_270``
       and ``pfd_arming``), which the middle-tap flag of DR-10 now raises. The
       loop run comes with the whole generator.
   * - DR-9
     - minor
     - The sensors were on VDDR, so the power row left them out although only
       the replica is excluded.
     - The sensors are supplied from VDD.
     - The loop bench's ``power_uw`` over VDD and VDDH. Not built yet. It comes
       with the whole generator. The sensors are built on VDD, which is a
       port of ``island`` apart from the replica's VDDR.

Second round
------------

The second review of the plan found R2-1 to R2-6 by reading alone. Each case
was run here as far as the built parts allow: the replica on its extracted
netlist with ``signoff sim signoff/bbgen.toml replica --corner NAME`` and the
study decks of ``make study`` (``benches/buffer_headroom.sp`` and
``benches/replica_sag.sp``). Every case holds for the plan, and the plan
carries each fix. The parts that the covering runs need are not all built,
so each case stays in ``signoff/pending`` under its ``hilowell:case`` row
until its run is.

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
       50 mV. Not built yet (``hilowell:case:keeper_rest``). In the loop
       model of ``make loop-model`` (``doc/loop.rst``) that case starts from
       reset, locks at comparison 21 and ends with VPW resting at 32.7 mV,
       having stayed between 5 mV and 32.7 mV.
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
       below remains open. The loop model of ``make loop-model``
       (``doc/loop.rst``) runs the case from its own fs lock point (VPW 0.337
       V, VNW 1.682 V) with the tables at 1.14 V. The P-well clamp flag rises
       at comparison 4 and VNW moves toward VDD from comparison 12, down to
       1.161 V, but the delay stays at 104.70 ns and LOCK does not return
       within 40 comparisons.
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
       50 ns reset after LOCK at tt. In the pfd bench at tt and ss_cold the
       stretch lasts exactly 20 rising edges of CLK (``reset_stretch``), P
       never rises while the internal reset is asserted (``reset_holds_p``)
       and every comparison after the reset pairs one period
       (``pfd_reset_rearm``). The loop case comes with the whole generator
       (``hilowell:case:short_reset``). The replica bench now runs to 500 ns. The longest extracted delay is
       311.76 ns at ss_cold (326.5 ns with VNW 50 mV above VDDR), so the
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
       run at sf. The sensor bench is built. At the best point inside the
       limits (VPW = 0 V, VNW = 0.80 V) the gap is 72.6% with the loaded and
       re-balanced sensors (87.3% in the first record of the out-of-reach
       row). Balance would need VNW = 0.597 V. The loop run
       comes with the whole generator (``bbgen:spec:sensor_gap_sf``).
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
   * - DR-10
     - blocking
     - The extracted replica takes 311 ns at ss_cold, beyond the 300 ns over
       which a tri-state PFD pairs the edges of one period. A delay falling
       through 300 ns reads short, and the loop holds it at 300 ns with LOCK
       asserted.
     - A flip-flop samples the replica's middle tap on each falling edge of
       P. A low tap means a delay between 200 ns and 400 ns, which is treated
       as long and holds LOCK low.
     - The pfd bench with a delay of 311 ns and the loop run once at the
       ss_cold crossing. The pfd bench raises FLAG at every comparison at
       312 ns to 314 ns at tt and ss_cold (``pfd_long_311``) and at no
       comparison below 200 ns (``pfd_flag``). The loop run comes with the
       whole generator (``hilowell:case:false_lock_long_delay``). The replica
       bench runs to 500 ns and reads 311.76 ns at ss_cold with TAP loaded.

Review of the second round's changes
------------------------------------

R3-1 to R3-5 were found by reading and with small behavioural models of the
loop and the PFD. The PFD and the reset stretch are built, and the control
is not.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - R3-1
     - major
     - A PFD that slipped at 311 ns keeps the pairing of the period before
       for any delay from 100 ns to 300 ns. Below 200 ns it reads about
       300 ns less the delay as short, so the loop hunts near 200 ns.
     - After a low tap sample the PFD is held in reset and released at the
       first rising edge of P after a high sample, armed afresh.
     - The pfd bench with the delay ramped from 311 ns to 100 ns, which must
       pair the edges of one period below 200 ns. At tt and ss_cold the
       comparison at about 189 ns is held idle by the last low sample, and
       every later one pairs one period (``pfd_ramp_rearm``).
   * - R3-2
     - blocking
     - An unweighted pair move at fs shortens the delay by 0.13 ns per ns of
       sensor pulse and leaves the band, so LOCK comes after 73 to 163
       comparisons with the gap still 5% to 15%.
     - The fast well's half of the pair move is weighted by the slope ratio
       at fs (about 2.4), and a behavioural loop model sizes the control
       before the loop is built.
     - The loop model at every corner and the loop run at fs. The loop run
       and the control bench are not built yet
       (``hilowell:case:weighted_pair_move``). In the loop model of ``make
       loop-model`` (``doc/loop.rst``) the P-well half runs at 8.8 uA against
       the N-well half's 47.4 uA (3.78 in tt delay terms), and the fs run
       locks at comparison 35 and balances at 55 with a gap of 4.1%.
       Unweighted it balances at 87 and does not lock within 90 comparisons.
       The built sensors take 15.2 ns at the fs lock point
       (``benches/lockpoint.sp``), so a 10% gap gives 1.5 ns of pulse, short
       of the cap. They were kept short for the gain of R4-3 and the window
       at ss.
   * - R3-3
     - major
     - A 5% sag at fs adds about 8 ns, which VPW alone absorbs unless it sits
       above 0.235 V, so the case could pass without the VNW-toward-VDD rule.
     - The case starts from the locked fs state set by .ic with VPW near its
       clamp, and must show the P-well clamp flag and a VNW move toward VDD.
     - The loop case at fs with the VDD step. Not built yet
       (``hilowell:case:vdd_step_after_lock``, and finding H-1).
   * - R3-4
     - major
     - Closing the keeper from 50 mV is a 45 mV reverse step, 2.7 ns at fs
       and 2.8 ns at ss, which leaves the band on the long side.
     - The keeper closes only on a P-well reverse move wanted below 0.02 V.
       Between 0.02 V and 0.05 V the move is blocked and replaced. The up
       current follows its replica branch only down to 0.05 V.
     - The control bench: ``control`` on the divider at tt closes the keeper
       on a pair move under PSLOW wanted with KP high and on a short move
       with KP high, leaves it open on both with KP low, and opens it on a
       P-well forward move, with no comparison wrong (``control_keeper``).
       The loop case at tt with CLK at 10.2 MHz needs the whole generator,
       not built yet (``hilowell:case:keeper_close_step``,
       ``hilowell:case:keeper_rest``). The loop model of ``make loop-model``
       (``doc/loop.rst``) closes the keeper only on a P-well reverse move
       wanted below 20 mV. The closing step of at most 15 mV moves the delay
       by 0.37 ns to 0.94 ns at the five corners' end states, inside the ±1
       ns band, and the 10.2 MHz case rests VPW at 32.7 mV.
       ``tests/test_loopmodel.py`` closes it at 19.9 mV and not at 20.1 mV.
   * - R3-5
     - minor
     - The lock counter was cleared during reset and also counted the 20-edge
       stretch, so the block would not leave reset or LOCK could rise at
       release.
     - The counter counts the stretch and is cleared at its end. The divider
       keeps RN in a latch set at a count of 20, so the control can clear the
       counter: it runs while the band state disagrees with LOCK and is held
       clear while they agree, which they do at the end of the stretch.
     - The control bench: ``control`` on the extracted divider and control at
       tt reads the counter at 20 before RN rises and clear after it
       (``control_stretch_clear``), and LOCK after 16 comparisons in band and
       cleared after 4 out of band (``control_lock``). The loop run from
       reset needs the whole generator
       (``hilowell:case:counter_clear_after_stretch``).

Sensor study
------------

DR-11 and DR-12 come from a schematic study of a pass-device sensor pair. The
built sensors differ from the studied ones (finding H-2), and their own bench
was run at every corner.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - DR-11
     - blocking
     - The sensing gate works in subthreshold, so the delays span 14 ns to
       280 ns at 27 °C. The slow sensor at sf and fs, and both at ss, arrive
       after the falling edge of P, so a comparator that waits for both edges
       decides nothing.
     - The comparator decides within a window after each launch, a missing
       edge marks that sensor slow, and the chains are not cleared before the
       window ends. R4-1 and DR-13 replaced the reading of no edge at all.
     - The thcomp bench at the sensors' own delays. The comparator
       (``doc/logic.rst``) decides at the fall of LAUNCH, 150 ns after the
       launch with a 50% CLK. In ``benches/thcomp.sp`` a lone edge from
       either sensor marks the other slow, and the sensor cells at zero bias
       give NSLOW at tt (19.5 ns against 18.2 ns), PSLOW at sf, NSLOW at fs
       and ff and BALANCED at ss, where they lie 6.4% apart and should read
       PSLOW (``hilowell:miss:thcomp_dead_band_ss``). The sensor bench runs
       LAUNCH high for 170 ns of every 200 ns. At the 27 °C corners the fast edge comes
       within 54.0 ns over the whole grid (``sensor_late_points``), the slow
       edge up to 269 ns later at sf and ss, and every node is at rest at the
       next launch (``sensor_clear``).
   * - DR-12
     - major
     - DR-6's 50 mV margin cannot be met. The fs balance point where the delay
       also locks lies about 25 mV below the P-well clamp in the study.
     - The loop must settle inside the P-well clamp with its last steps below
       the margin, shown by the sensor bench and the loop model.
     - ``benches/lockpoint.sp`` at fs on the island
       (``fs_balance_inside_clamp`` in CI): the lock point is VPW 0.341 V and
       VNW 1.703 V, 29.3 mV below the P-well clamp (finding H-3). The loop
       model of ``make loop-model`` (``doc/loop.rst``) ends the fs approach
       at VPW 0.337 V, 33.4 mV below the clamp, with its last five pair moves
       at most 1.7 mV on VPW and 4.7 mV on VNW, and the clamp flag is never
       raised. The loop run at fs is not built yet
       (``hilowell:case:fs_balance_near_clamp``).

Review of the sensor-study changes
----------------------------------

R4-1 to R4-5 were found by re-running the study's sensors at −40 °C and at VDD
−5%, and with a behavioural model of the rule tables.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - R4-1
     - blocking
     - At −40 °C and 1.14 V the sensors take 0.9 us to more than 5 us, so no
       window holds them, and reading no edge as BALANCED moved both wells
       forward on a cold fs die.
     - No edge at all is undecided and holds the last decided state, with no
       forward move if none was decided since reset. DR-13 withdrew the
       requirement of sensors above threshold.
     - The sensor bench at all seven corners and at VDD ±5% (``make
       sensors``): at ss_cold the sensors take 1.18 us and 2.76 us at zero
       bias. In the thcomp bench at every corner a window without an edge
       holds the state, and from reset DECIDED stays low. The loop's cold
       crossing is not run yet (``hilowell:case:cold_undecided``).
   * - R4-2
     - major
     - A 49 ns sensor gives at least 2.45 ns of pulse for a 5% gap, and the
       N-well half weighted by 2.4 passes the 5 ns cap. Capping each half
       alone undoes the weighting.
     - The larger half is capped and the smaller half is scaled with it.
     - The control bench and the loop model at fs. The control cuts the
       sensor pulse of a pair move at its pair cap (3.26 ns at tt, 4.08 ns at
       ss and 2.80 ns at ff on ``control_pulses``), and both halves run the
       same pulse, the P-well half at its lower pair current selected by
       PAIR, so the ratio is set by the currents and holds after the cap. The
       pumps' pair currents are not built yet
       (``hilowell:case:weighted_pair_move``). At the fs lock point the built
       sensor takes 15.2 ns (``benches/lockpoint.sp``), so a 5% gap gives
       0.76 ns and 1.8 ns weighted.
   * - R4-3
     - blocking
     - The threshold state reaches the control one period late. With a gain
       of about 1.6 per comparison the balance loop is unstable.
     - The balance gain is held at 0.5 or below, and the loop model includes
       the latency.
     - The loop model at every corner and the loop run at fs. The loop run is
       not built yet (``hilowell:case:balance_gain_with_latency``). The
       comparator takes its state at the fall of LAUNCH and holds it for the
       next period, so the control reads the state of the period before.
       The pump control stores no sensor pulse, so it is drawn to make the
       pair move on the comparator's live PULSE, gated by the band state of
       the comparison before, and only the pair move's direction is a period
       late. The loop model of ``make loop-model`` (``doc/loop.rst``) does
       the same, and there the gain must pass 1 before a pair move carries
       the gap past zero. Where a pair move can be made, the balance gain (sensor
       difference removed per ns of sensor pulse) is at most 0.18 over the fs
       run's pair moves at 1.2 V and 0.35 with the 1.14 V tables, and 0.44 at
       tt's end state at 1.14 V, which sets the limit's margin. At the end
       states of sf, ss and ff the flags block the pair move, so no balance
       loop acts there.
   * - R4-4
     - major
     - At VDD −5% the sensor delay nearly doubles, and so does the gain.
     - The gain limit holds at VDD ±5%.
     - The sensor bench at VDD ±5%: at tt the sensors take 34.4 ns and 28.1
       ns at 1.14 V against 18.0 ns at 1.2 V. The loop model of ``make
       loop-model`` (``doc/loop.rst``) reads the sensor and replica tables at
       1.14 V and 1.26 V at every corner and finds the gain at most 0.44
       where a pair move can be made (R4-3). The loop run is not built yet
       (``hilowell:case:balance_gain_with_latency``).
   * - R4-5
     - major
     - Weighting the fast well's half made the P-well half heavy under PSLOW
       at fs after an overshoot, and the delay left the band by 1.4 ns.
     - The weight is by well: the N-well half is about 2.4 times the P-well
       half in delay terms.
     - The control bench and the loop model at fs. The control's weight is by
       well whatever the state: PAIR selects the P-well pair current for
       either direction, and ``control_rules`` checks the pair moves of NSLOW
       and PSLOW at every flag combination. The pumps' currents are not built
       yet (``hilowell:case:weighted_pair_move``). The loop model of ``make
       loop-model`` (``doc/loop.rst``) weights by well in either state, with
       the P-well half at 8.8 uA and the N-well half at 47.4 uA. Its fs run
       acts only on NSLOW and BALANCED, so the state after an overshoot is
       not reached there.

Above-threshold sensor study
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - DR-13
     - major
     - Neither studied variant worked above threshold. Low-threshold sensing
       inverters still took 0.15 us to 7 us at −40 °C, moved the tt gap by
       −21% and +20% at VDD ±5% and pushed the fs locus onto the P-well clamp.
     - Near-threshold sensors in ordinary devices, held to the 27 °C loop
       corners. At the cold crossings the comparator is undecided. The supply
       dependence of the gap is printed and stated.
     - The sensor bench at the 27 °C corners in CI (``sensor_late_points``
       and ``sensor_clear``) and at VDD ±5% by ``make sensors``: the tt gap is
       +20.0% at 1.14 V and −17.7% at 1.26 V. At ss_cold neither edge comes
       within 170 ns at most grid points. The thcomp bench at ss_cold finds
       no sensor edge in its three windows and holds the state, with DECIDED
       low from reset, but on ideal edges there every case after the first
       reads BALANCED (``hilowell:miss:thcomp_cold_cases``, run by ``make
       thcomp-dead-band``). The loop's cold crossing is
       not run yet (``hilowell:case:cold_undecided``).

Loop cost and simulation step
-----------------------------

DR-14 and DR-18 come from the loop-cost study, and R5-1 to R5-5 from the review
of its changes to the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - DR-14
     - blocking
     - A loop run at a 0.2 ns step costs about 17 CPU minutes at 700
       transistors beside the replica, so the loop cases alone pass CI's
       budget. The thcomp bench (42 search runs at 0.05 ns with three
       comparator instances) passed 30 CPU minutes a corner, and CI failed.
     - CI is held to 120 CPU minutes. The comparator is smaller (129
       transistors, 159 before) and is simulated correctly at 0.5 ns. The
       thcomp bench is split into three decks of one instance each: the cases
       on ideal edges, the sensor cells, and the search at tt. The characterising searches moved to ``make
       thcomp-dead-band``. The generator beside the replica is held to 800
       transistors.
     - ``.ci/run`` prints its CPU minutes and fails above 120.
       ``tests/test_build.py`` checks 800 and 801. The loop runs' CPU minutes
       come with the loop.
   * - R5-1
     - blocking
     - A loop case capped at 15 comparisons cannot show LOCK returning, and
       a 10.2 MHz case started from a locked ``.ic`` passes by its starting
       state.
     - A case ends 2 comparisons after LOCK returns, at most 40, and the
       10.2 MHz case starts from reset.
     - The three loop cases. Not built yet. They come with the whole
       generator. In the loop model of ``make loop-model`` (``doc/loop.rst``)
       LOCK returns at comparison 21 in the 10.2 MHz case from reset and 16
       comparisons after the stretch of a 50 ns reset at tt, and does not
       return within 40 in the fs sag (finding H-1).
   * - R5-2
     - blocking
     - A fs run ending 16 comparisons after LOCK reads rows 3, 5 and 6 while
       VNW still moves by about 17 mV a comparison.
     - A run ends 16 comparisons after the later of LOCK and the last pair
       move, at most 90 comparisons, and rows 3, 5 and 6 come from the last
       10.
     - The loop run at fs and the behavioural model. The loop run is not
       built yet (``hilowell:case:run_end_after_balance``). The loop model of
       ``make loop-model`` (``doc/loop.rst``) ends each run by this rule: 32,
       44 and 70 comparisons at tt, sf and fs, where the fs run's last pair
       move is at comparison 54, and 60 at ss and ff.
   * - R5-3
     - blocking
     - The thcomp bench at its fine step cost 12 to more than 30 CPU minutes
       a corner, against 12 for all block benches together.
     - The thcomp bench has a line of 5 CPU minutes: the cases on ideal edges
       and on the sensor cells at tt, sf, fs, ss and ff, whose stretch rows
       carry every listed miss, and the dead-band search at tt. The searches
       at 6 ns and 47 ns and at the other corners are run by ``make
       thcomp-dead-band`` and written to ``doc/thcomp_dead_band.rst``. Only
       the first five ideal cases run at the fine step, all of them at 0.5 ns,
       and the sensor cells run in their own deck of three windows.
     - The thcomp and thcomp_search runs of ``signoff run`` in CI, whose CPU
       minutes are given with each landing.
   * - R5-4
     - major
     - The error pulses that the loop depends on are as narrow as 0.76 ns,
       and a check of 0.5 ns against 0.2 ns at tt would see none of them.
     - Only pulses of fixed width are held to 1.5 ns. The PFD's reset delay
       runs through a nor, a nand and a nor with tied inputs in place of three
       inverters, and its reset pulse is 2.5 ns at ff_hot, 4.4 ns at tt and
       11.7 ns at ss_cold.
       The comparator's flags are compared between its 0.05 ns step and the
       loop's 0.5 ns step. The fs loop run is compared at both steps once
       the loop is built.
     - ``pfd_reset_delay`` (at least 1.5 ns at ff_hot) in CI, and ``make
       pfd-steps``, which reads every ``pfd_*`` figure at 0.2 ns and 0.5 ns.
       ``thcomp_step_agreement`` at tt, fs and ff in CI, and its stretch row
       at sf and ss, where one case near the edge of the dead band reads
       differently (``hilowell:miss:thcomp_dead_band_sf``,
       ``hilowell:miss:thcomp_step_ss``). The fs loop run is not built yet
       (``hilowell:case:step_agreement_fs``).
   * - R5-5
     - major
     - Sensors balanced under the comparator's load fail ``sensor_balance``
       on benches that leave their outputs open, and the lock-point bench's
       fs balance moves by most of the margin to the P-well clamp.
     - The sensor and lock-point benches load each sensor output with the
       whole extracted comparator. The pass nfet of sensor_n is 1.12 um, and
       sensor_n has two more inverters on its output (finding H-9).
     - ``sensor_balance`` at tt reads 0.06% loaded (18.11 ns and 18.09 ns),
       and ``fs_balance_inside_clamp`` at fs reads 29.3 mV, at VPW 0.341 V and
       VNW 1.703 V.
   * - DR-18
     - major
     - At 800 transistors the loop lines of the budget take about 60 CPU
       minutes, not 40, and R5-4's agreement of 0.1% on the delay is tighter
       than the shift that the step itself makes.
     - ss and ff end at 60 comparisons, the loop lines are 47 and 18 CPU
       minutes, and R5-4's agreement is on what the loop does.
     - The fs loop run at both steps and the loop runs' CPU minutes in CI.
       Not built yet.

Held-out loop model
-------------------

DR-15 to DR-17 come from a behavioural model of the rule table kept apart from
the project, run on the extracted replica over the well grid and on the
sensor bench's grid. The project's own loop model (``make loop-model``,
``doc/loop.rst``) was built afterwards and run on the project's tables. The
two models were not compared with each other.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - DR-15
     - minor
     - At ss the comparator reads PSLOW. Once VNW reaches its forward clamp
       no P-well forward move is allowed, since the fast well is never moved
       forward, so the delay stays about 7% long with VPW short of its clamp.
     - The plan's end-state table is corrected. The rule stays, because the
       control cannot tell ss from sf and fs. ``lock_ss`` is a stretch row.
     - The loop model at ss: VNW reaches its forward clamp at comparison 28,
       and the run ends at 60 with VPW at 0.280 V, VNW at 0.840 V, PSLOW set
       and the delay 7.4% long. The loop run at ss is not built yet.
   * - DR-16
     - minor
     - A pair-move ratio of 2.4 leaves the delay unchanged only near
       VNW = 1.2 V. Along the fs approach the N-well slope falls, so each
       capped pair move shortens the delay and it drifts to the short edge of
       the band.
     - The loop model chooses the ratio over the whole approach.
     - The loop model at fs. The replica's slope ratio there grows from 2.40
       at the first pair move to 3.36 at the last, and the least-squares P-well
       current over the run's pair moves is 8.8 uA against 47.4 uA, 3.78 in
       tt delay terms, since a VNW step also lifts VPW through the junction.
       Each pair move then changes the delay by −0.041 ns to +0.045 ns,
       against −0.160 ns to −0.040 ns with 2.4. The fs loop run is not
       built yet.
   * - DR-17
     - major
     - With the island's well capacitance a 5 ns pulse cap gives 18.3 mV on
       the N-well and 19.0 mV on the P-well at 27 °C, under 1 mV inside the
       20 mV that the clamp margins assume.
     - The loop model sizes the cap and the currents for a largest step of
       at most 17 mV at 27 °C.
     - The loop model sets the cap at 4.0 ns, which gives 14.6 mV on VNW and
       15.3 mV on VPW at the delay-move currents, so that the cap and the
       pump current may run 10% long together and stay within 17 mV (the cap
       alone may reach 4.4 ns). These are the largest steps of every corner's
       run. ``tests/test_loopmodel.py`` checks the cap in both orders of the
       currents, with a cap 0.05 ns longer past the limit. The drawn
       control's caps, with IB at 0.5 uA from a source, are 3.26 ns, 3.86 ns
       and 2.87 ns for the delay moves and 3.26 ns, 4.08 ns and 2.80 ns for
       the pair moves at tt, ss and ff (``control_pulse_cap`` and
       ``control_pair_cap``, at most 4.4 ns). The clamp bench is not built
       yet.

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
       under ``hilowell:case:vdd_step_after_lock``. The loop model of ``make
       loop-model`` (``doc/loop.rst``) runs the sag from its fs lock point
       with the sensor and replica tables at 1.14 V. The P-well clamp flag
       rises, VNW moves toward VDD down to 1.161 V, 21 mV above the sagged VDD, and the
       delay stays at 104.70 ns, so LOCK does not return within the case's 40
       comparisons.
   * - H-2
     - major
     - The plan's sensing cell is a skewed inverter whose weak device fights
       the sensing device, and a restorer that the falling launch must
       overpower. With a 0.42/1 keeper, ``signoff sim signoff/bbgen.toml
       sensors --corner fs`` on the extracted cells found the nMOS sensor
       slower and the fs balance only at VPW = 0.40 V, beyond the P-well
       clamp. A restorer that the falling launch must overpower is also what
       held cells in the wrong state in the plan's studies.
     - The sensing gate is a nand (nMOS) or nor (pMOS) of the pass node and
       the launch, with no keeper, so the launch clears every node at once
       and turns the restorer off. The pass devices are widened (0.7 um and
       1.26 um) to bring the fs locus inside the P-well clamp.
     - ``sensor_clear`` and ``sensor_late_points`` at the five 27 °C corners
       and ``fs_balance_inside_clamp`` at fs in ``signoff run``, and the
       window runs of ``make sensors`` at every corner.
   * - H-3
     - major
     - The island's fs lock point lay 12.8 mV below the P-well clamp, not the
       25 mV of DR-12. With the sensors loaded by the comparator and
       re-balanced (R5-5) it lies 29.3 mV below, at VPW 0.341 V. A last step of 12.8 mV or more, or a clamp comparator
       offset of that size, blocks the final balance, and row 3 at fs fails.
     - None in the sensors, because the locus is set mostly by the devices.
       The loop's last steps near balance and the clamp comparator's offset
       must stay below 12.8 mV.
     - ``fs_balance_inside_clamp`` (at least 0 mV) in CI, 29.3 mV. The loop
       model of ``make loop-model`` (``doc/loop.rst``) ends the fs approach
       33.4 mV below the clamp with its last steps at most 1.7 mV on VPW and
       4.7 mV on VNW. The loop run at fs and the clamp comparator are not
       built yet (``hilowell:case:fs_balance_near_clamp``).
   * - H-4
     - minor
     - At ff_hot the sensors take 1.4 ns and 0.8 ns, so 5% of the shorter is
       41 ps, below what a PFD can resolve. At the 27 °C corners the least is
       0.27 ns (ff).
     - None. ff_hot is a crossing outside the loop corners, and the
       comparator there may read a gap of several percent as BALANCED.
     - ``make sensors`` at ff_hot. With the loaded sensors the thcomp bench
       at ff_hot (``make thcomp-dead-band``) reads the cells at 1.66 ns and
       0.93 ns as NSLOW, and its dead band at 6 ns there is 5.4% to 5.7%.
   * - H-5
     - major
     - The divider, the PFD and the threshold comparator held 150, 116 and
       159 transistors, 443 of the 500 that the CI budget allowed beside the
       replica with the sensors, before the control, the pumps, the bias, the
       clamps and the switches. Each flip-flop takes 22 transistors, and the
       three blocks held twelve.
     - The plan's budget is now 800 (DR-14). The comparator has no flip-flop
       and 129 transistors, the PFD 122 with its longer reset delay, and each
       sensor 11. The control shares the divider's counter as its lock
       counter: the divider gains a latch for RN and the counter's clear (158
       transistors), and the control holds 256 with its rule table of 106, so
       the generator holds 687 of 800, and 113 remain for the level shifters,
       the pumps, the bias, the clamps and the switches.
     - ``make`` prints the count of every cell and of the generator, and
       ``tests/test_build.py`` passes at 800 and fails at 801.
   * - H-6
     - minor
     - The logic is slow at ss_cold on the extracted netlists. In the first
       drawing, whose slave was driven from the master's storage node through
       two transmission gates, P rose 10.5 ns and fell 3.3 ns after CLK at
       ss_cold. P was high for 98.1 ns at tt and 93.0 ns at ss_cold, and the
       PFD read 1.3 ns and 3.1 ns away from zero at zero error.
     - The slave takes the master's buffered node, the clock inverter and
       the slave's output stage are doubled, the replica edge clocks its
       flip-flop directly and the fall of P reaches its flip-flop through an
       inverter of double drive. P is now high for 99.62 ns at tt and
       98.40 ns at ss_cold, and the PFD reads +0.46 ns and −1.03 ns at zero
       error. At ss_cold the bench's VDDR is 1.37 V, and its sharper replica
       edge sets SHORT early (``hilowell:miss:pfd_offset_ss_cold``). A clock-to-Q deck on the extracted flip-flop with 20 fF, which
       is not part of the project, gave 1.32 ns (Q rising) and 0.98 ns (Q
       falling) at tt, and 3.75 ns and 2.31 ns at ss_cold, in the drawing
       before the row grew by one track for ``xnor2``. The loop locks the
       delay to P's high time less that offset.
     - ``pfd_offset`` (within ±1 ns) at tt, ``pfd_offset_cold`` printed at
       ss_cold, ``pfd_sign`` at both and ``p_high_ns`` printed by the pfd
       bench.
   * - H-7
     - major
     - The comparator's dead band is a ratio of two ramps whose windows are
       cut by gates, so every difference between the gate delays that start
       and end them is a share of the 5%. The first drawing read 6% as
       BALANCED and lost a lone edge at tt, spread its dead band from 3.0% to
       6.1% over the 27 °C corners at 18 ns, and needed a 0.05 ns step,
       because a 0.2 ns step moved it by several points.
     - A new drawing (DR-14). The inputs are held by clocked inverters from
       the end of the window, so the sensors may clear at once. The ramp
       that starts and the one that stops V2 pass matching gates and two
       buffers each, the pass nfets are 0.84 um with a dummy of half their
       width, and the V2 square is 4.45 um. At 18 ns the dead band lies
       between 4.30% and 5.80% over the 27 °C corners, and the flags at
       0.5 ns agree with those at 0.05 ns at tt, fs and ff. The spread over
       delays is not fixed: at 6 ns and 47 ns the dead band leaves the 4% to
       6% band at most corners.
     - ``thcomp_flags``, ``thcomp_step_agreement``, ``thcomp_flags_coarse``,
       ``thcomp_pulse`` and the two threshold rows at tt in CI, with stretch
       rows at the corners of the listed misses, and ``make
       thcomp-dead-band`` for 6 ns, 47 ns and the other corners
       (``hilowell:miss:thcomp_*``).
   * - H-8
     - major
     - With ``.options bypass=1`` ngspice skipped the ramp devices between
       steps and V2 rose in jumps, not monotonically, which moved the flags.
     - Both comparator benches set ``bypass=0``. The loop bench must do the
       same, since it carries the comparator.
     - ``benches/thcomp.sp``, ``benches/thcomp_sensors.sp`` and
       ``benches/thcomp_search.sp``. The loop bench is not built yet.
   * - H-9
     - major
     - Loaded by the comparator, sensor_n's output rose from 10% to 90% of
       VDD in 6.4 ns at tt (a probe run of the extracted thcomp bench with
       the inner nodes written out, not part of the project), since a single inverter followed its slowly
       falling nand node. The comparator's clocked inverter switched 2.4 ns
       after that edge's 50% point, against 0.6 ns for sensor_p, so cells
       1% apart read NSLOW at tt and cells 13.8% apart read BALANCED at ss.
     - Two more inverters on sensor_n's output, and its pass nfet widened to
       1.12 um to keep the balance. The edge is 0.53 ns at tt and at most
       0.96 ns (fs) at the 27 °C corners.
     - ``sensor_edge`` (at most 1 ns) at the 27 °C corners in CI, and the
       sensor cells of the thcomp bench, which read BALANCED at tt and the
       later sensor as slow at sf, fs, ss and ff.
   * - H-10
     - major
     - Near the edge of the dead band the strongarm decides slowly. With V1
       and V2 near 0.1 V at sf its outputs stall near 0.5 V, where its nfet
       pair barely conducts, and a difference of 17 mV took more than 20 ns.
       These figures and the two trials below come from probe decks and
       drawings that are not part of the project.
       ``done`` clears the ramps first, and the strongarm then decides on
       equal inputs or not at all, so within about 0.3% of the edge the
       flags read no state: the case at 4% with sensor_p first at sf, and
       the case at 6% with sensor_p first at ss at 0.5 ns. A clear that
       waits for the decision read the dead band up to 1.5 points apart in
       the two orders. A two-stage comparator (a pfet input stage into a
       latch that it releases) resolved 0.2 mV within 0.3 ns to 2 ns at the
       five corners on its schematic, but its row put 4.2 fF on one
       first-stage node against 2.8 fF on the other, and it read 8.5% to 12%.
     - None yet. The comparator needs a decision within a few ns at every
       corner and a drawing whose two sides see the same capacitance and
       coupling.
     - The stretch rows ``thcomp_flags_sf``,
       ``thcomp_step_agreement_sf_ss`` and ``thcomp_flags_coarse_ss``
       (``hilowell:miss:thcomp_dead_band_sf``,
       ``hilowell:miss:thcomp_step_ss``).
   * - H-11
     - major
     - The dead band follows the window before. After a window with both
       edges, V1 starts when the held edges clear, about 3 ns after the
       launch at tt, but after a window without an edge it starts at the
       launch. A copy of the search deck with a single period, from 0% to
       12%, read 5.86% and 6.05% at tt against 5.02% and 5.11%, and the
       cases at 6% right after a window without an edge read BALANCED in
       both orders at tt, sf and ss.
     - None yet. The search bench repeats each period, so that the dead band
       it reports is the one in operation. The start of V1 must not depend
       on the held edges.
     - ``thcomp_after_empty`` (stretch, at the five 27 °C corners) and
       ``hilowell:miss:thcomp_after_empty``.
   * - H-12
     - major
     - The comparator draws 6.4 uW at tt on ideal edges, against the about
       2 uW that the plan's power budget leaves it. The first drawing's
       extracted netlist, run by hand in the same bench, drew 8.9 uW.
     - None yet. By hand, V1's 1.2 pF charged to about 0.2 V from VDD every
       200 ns takes about 1.4 uW, and the rest is the switching of the gates
       and their wiring.
     - ``thcomp_power`` (stretch, at tt) and
       ``hilowell:miss:thcomp_power``. Row 6 is judged on the loop run.
   * - H-13
     - major
     - The control cannot store a sensor pulse from one period to the next,
       so it cannot make the loop model's pair move, which applied the pulse
       read in the period before together with that period's state.
     - The control makes the pair move on the comparator's live PULSE, gated
       by the band state of the comparison before and steered by the state
       that the comparator holds, and the loop model now follows that timing:
       a comparison may hold a pair move and then a delay move, with the
       flags decided before each. The sizing did not change, and the fs run
       balances 3 comparisons later (``doc/loop.rst``).
     - ``tests/test_loopmodel.py`` (a pair move and a delay move in one
       comparison, no pair move after a comparison out of band, a BALANCED
       read whose small live pulse drives a pair move), ``make loop-model``,
       and ``control`` on the divider at tt (``control_sequence``).
   * - H-14
     - major
     - In the first drawing of the control the count of 20 that ends the
       stretch set LOCK: while CLRN cleared the counter, Q2 fell before Q4,
       and for a moment the latch saw its set without its clear. The band
       latch also fought its reset, so it could read in band at the end of
       the stretch.
     - LOCK is set at 16 only after a run in band (Q4 with the band state),
       and the out-of-band latch is set throughout the reset, so that the
       band latch's write and its clear agree.
     - ``control`` on the divider at tt: ``control_lock`` and
       ``control_stretch_clear``.
   * - H-15
     - major
     - On the extracted control the error pulse is stretched by about 0.9 ns
       in the gates and the wiring of the long row before it reaches the
       band's delay, so the band is wider than the model's 1 ns and not alike
       each way: an error of 1.5 ns moves the wells when long and not when
       short at tt, neither way at ss, and both ways at ff. The delay moves
       run up to 0.39 ns (tt) longer than the error, the P-well switches 0.3
       to 0.4 ns longer than the N-well ones.
     - None yet. The band's delay was shortened to place the long side's edge
       near 1 ns at tt; the error's two edges must pass through gates alike,
       and the row's long wiring must be kept off the band's path.
     - ``control_band`` (at ff) and the stretch row ``control_band_tt_ss``,
       with ``hilowell:miss:control_band`` and
       ``hilowell:miss:control_move_width``.
   * - H-16
     - major
     - In the first drawing of the control, with the rule table's gates at
       the start of the row and ML, MS and PAIR made at its end, a sensor
       pulse of 2 ns reached PAIR as 1.6 ns at ss and moved neither well, and
       one of 1 ns moved no well; at tt and ff both moved. The last pair
       moves of the fs approach carry pulses of this size.
     - The rule table's gates now sit at the end of the row, beside the gates
       that make the move pulses, and the pulse caps have no MIM unit, so
       their nodes stay local. At ss the 2 ns pulse now moves both halves,
       the P-well half for only 1.01 ns, and the 1 ns pulse still moves no
       well. PAIR must reach the gates faster still.
     - ``control_moves`` (at tt, ss and ff) and
       ``hilowell:miss:control_short_pair``.
   * - H-17
     - major
     - At sf, -40 C and 1.26 V the band latch's pfets lost a write to its
       hold nfet, so LOCK never rose.
     - The hold opens both rail paths during the write.
     - ``band_latch_cold`` (sf, ss, -40 C).
