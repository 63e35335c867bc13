Design review
=============

The table follows every finding of the *Design review of the generator and
ADC plan* into the design. Each row gives the failing case that the review
showed, the change made to the design and the testbench or run that covers it.

The replica cell, its testbench and the deep n-well island are built. The
replica bench measures ``target_offset_pct``, ``kcpr_nw`` and ``kcpr_pw`` on
the extracted netlist through ``signoff run signoff/bbgen.toml``. No finding is
covered by a test or run yet, because each covering run needs a part that is
not built. The last column names that part.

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
       0.05 V floor and no forward move is wanted.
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
