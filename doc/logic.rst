Timing logic
============

The generator's timing logic divides the reference clock, stretches every
reset, compares the replica delay with the reference period and reads the
middle tap of the replica. It is built from the project's own logic cells in
ordinary wells on VDD and VSS, and runs from VDD.

Logic cells
-----------

Every logic cell is a row cell (``hilowell.rowcell``) of one height. The nfets
sit in the lower row over the VSS rail, the pfets in the upper row under the
VDD rail, and their terminals meet on met2 tracks in the channel between the
rows. The tap strips are joined to the rails in met1, so the P-well is on VSS
and the N-well on VDD, and the cells abut on their rails, wells and implants.
The devices of a cell are placed one after another across both rows, so that
no channel vertical of one row comes within reach of the other row's, and the
tracks are packed without a vertical order. ``hilowell.logic.frame`` finds the
channel and row heights that every cell fits.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Ports
     - Transistors
   * - ``inv_1``
     - inverter, nfet 0.42 um and pfet 0.84 um
     - A Y VDD VSS
     - 2
   * - ``inv_2``
     - inverter, nfet 0.84 um and pfet 1.68 um
     - A Y VDD VSS
     - 2
   * - ``nand2``
     - Y = not (A and B)
     - A B Y VDD VSS
     - 4
   * - ``nor2``
     - Y = not (A or B)
     - A B Y VDD VSS
     - 4
   * - ``xnor2``
     - Y = not (A xor B), with both inputs at the same places in their stacks
     - A B Y VDD VSS
     - 16
   * - ``dffr``
     - D flip-flop on the rising edge of CK, with asynchronous reset while RN
       is low (Q low, QN high)
     - D CK RN Q QN VDD VSS
     - 22
   * - ``strongarm``
     - clocked comparator with pfet inputs; YB rises when B is below A and YA
       when A is below B, and both are held low while CKN is high
     - A B CKN YA YB VDD VSS
     - 11

Every device has L = 0.15 um but the comparator's input pair (L = 0.3 um).
The flip-flop is a master latch open while CK is low and a slave latch open
while CK is high, each a transmission gate into a nand with RN and a clocked
feedback, so that it is fully static. The slave takes the master's buffered
node, and the clock inverter and the output inverter have double drive, so
that Q rises and falls within 0.4 ns of each other at tt. RN forces the
master's inner node low through its feedback as well as the slave's output,
so Q stays low when RN rises while CK is high.

Blocks
------

``hilowell.blocks`` places the cells of a block in one abutted row and wires
it above the row. Each port of a wired net rises on a met3 vertical from its
cell's track to the net's met2 track in a channel over the row, and a port
tied to VDD or VSS drops onto its rail. Block pins are labelled on their
channel tracks, and VDD and VSS on the rails.

Divider
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - CLK
     - input
     - 10 MHz reference clock
   * - RESET_N
     - input
     - asynchronous reset, active low
   * - P
     - output
     - CLK divided by two, high for one CLK period and low for the next
   * - LAUNCH
     - output
     - sensor launch, high from the rise of P to the fall of CLK after P falls
   * - RN
     - output
     - internal reset, active low
   * - VDD, VSS
     - supply
     - 1.2 V core supply and ground

P toggles on each rising edge of CLK, so it is high for exactly one CLK period
whatever the CLK duty cycle, and it is held low while RN is low. A low
RESET_N clears a five-bit ripple counter at once, which pulls RN low. The
counter counts the rising edges of CLK while RESET_N is high and stops at 20,
where RN rises, so the internal reset lasts 20 CLK periods (2 us) after
RESET_N rises however short the external pulse was. P rises at the next
rising edge of CLK. The counter is free after the stretch, so the lock
counter of the pump control can share it.

LAUNCH is the OR of P and CLK. It rises with P, and it falls at the falling
edge of CLK in the low half of P, so a 50% CLK gives the threshold comparator
a window of 150 ns and the sensors 50 ns to clear. The CLK must be low for at
least 30 ns, the time in which the sensors clear at 27 °C.

PFD
~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - P
     - input
     - from the divider; its rise launches the replica
   * - R
     - input
     - replica output
   * - TAP
     - input
     - replica middle tap, the output of stage 20
   * - RN
     - input
     - internal reset from the divider
   * - LONG
     - output
     - high from the fall of P to the replica edge when the delay is long
   * - SHORT
     - output
     - high from the replica edge to the fall of P when the delay is short
   * - FLAG
     - output
     - the tap was low at the last fall of P, so the delay is between 200 ns
       and 400 ns
   * - VDD, VSS
     - supply
     - 1.2 V core supply and ground

The PFD is two flip-flops with D tied to VDD, one clocked by the falling edge
of P and one by the rising edge of R. Once both are set, a nand and three
inverters reset both, so the pulse on LONG or SHORT equals the delay error.
The PFD is released with RN, while P and the replica output are low, so the
first fall of P is paired with the replica edge launched in the same period.

A flip-flop samples the inverted tap on each fall of P and raises FLAG when
the tap is low. A second flip-flop copies FLAG on each rise of P. The PFD is
held in reset while either is high, so after a low sample it is released at
the first rise of P after a high sample, when no older edge is left in the
chain, and it pairs the edges of one period again.

Characterisation
----------------

``benches/logic.sp`` drives every cell with a fan-out of one and checks each
row of the truth tables, and the flip-flop's capture on the rising edge for
D low and high, its hold on the falling edge and while CK is steady, its
reset while CK is low and while it is high, and its hold after release.
``logic_cells`` allows no wrong output at any corner of the specification.

``benches/pfd.sp`` runs the extracted divider, PFD and replica with a 10 MHz
CLK. The bench sets the replica delay through VDDR, after a search on a
second replica with the clock stopped, so that the corner sets only the speed
of the logic. One run holds every case: delays of 2.7 periods and 311 ns from
reset release, a ramp from 311 ns down to 100 ns, a sweep of delay errors
from −8 ns to +8 ns about P's high time, and a 50 ns reset in operation.
``hilowell.pfdbench`` rebuilds each comparison from the printed edges and
takes the true delay as the first replica edge after the tap's rise, which is
unambiguous below 400 ns. The figures below are from ``signoff sim
signoff/bbgen.toml pfd --corner NAME`` on the extracted netlists.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - Limit
   * - wrong pairings below 190 ns (``wrong_pairing``)
     - 0
     - 0
     - 0
   * - FLAG at 311 ns (``long_311_flag``)
     - 1
     - 1
     - 1
   * - wrong pairings on the ramp (``ramp_wrong_pairing``)
     - 0
     - 0
     - 0
   * - wrong pairings after a 50 ns reset (``rearm_wrong_pairing``)
     - 0
     - 0
     - 0
   * - CLK edges of the stretch (``stretch_edges_min``)
     - 20
     - 20
     - at least 20
   * - P high time (``p_high_ns``)
     - 99.62 ns
     - 98.40 ns
     -
   * - pulse at zero error (``pulse_offset_ns``)
     - +0.46 ns
     - −1.03 ns
     - within ±1 ns at tt
   * - pulse gain (``pulse_gain``)
     - 1.012
     - 1.017
     - 0.9 to 1.1
   * - shortest reset pulse (``reset_pulse_min_ns``)
     - 2.7 ns
     - 6.7 ns
     -
   * - dead zone (``dead_zone_ns``)
     - 0
     - 0
     - at most 0.25 ns

A positive pulse is LONG and a negative one SHORT. The loop locks the replica
delay to P's high time less the pulse at zero error, so at tt it sits 0.83 ns
below the reference period. At ss_cold the bench reaches 100 ns with VDDR at
1.37 V, and the sharper replica edge sets SHORT early, so the pulse at zero
error is printed there but not bound (``pfd_offset_cold``). P is high for less than one CLK period because
the flip-flop's output rises later after the clock than it falls. The
comparison at about 189 ns on the ramp is held idle by the low tap sample
before it, and every later comparison is paired in one period. In a whole
``signoff run`` the run took 127 s at tt and 117 s at ss_cold for 9.14 us of
simulation at a 0.2 ns maximum step, about 13 s per simulated us, and the
search on the second replica 26 s to 29 s more. A 0.3 ns step put up to
0.34 ns of error on the pulse widths at schematic level.

Threshold comparator
--------------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - LAUNCH
     - input
     - from the divider; high for the window in which the sensors are read
   * - SN, SP
     - input
     - outputs of ``sensor_n`` and ``sensor_p``, rising when each fires
   * - RN
     - input
     - internal reset from the divider
   * - NSLOW, PSLOW, BALANCED
     - output
     - the state of the last window in which an edge came
   * - DECIDED
     - output
     - low from reset until the first window with an edge
   * - PULSE
     - output
     - high from the first sensor edge to the second, or to the end of the
       window for a lone edge
   * - VDD, VSS
     - supply
     - 1.2 V core supply and ground

The comparator reads the two sensors in the window that LAUNCH opens. The
first edge marks its sensor as the fast one, and a sensor whose edge has not
come when LAUNCH falls is the slow one. The pair reads BALANCED when the
second edge follows the first by less than 5% of the first edge's delay. At
the fall of LAUNCH two flip-flops take the state, which holds until the next
window with an edge, so a window without an edge changes nothing, and from
reset DECIDED stays low until an edge has come. The state of a window is
therefore read by the control one period later.

The dead band is a ratio of charges. A pfet charges V1 on twenty MIM units
from the launch to the first edge, and an identical pfet charges V2 on one
unit from the first edge to the second. V2 passes V1 when the difference is
one twentieth of the first edge's delay, whatever the shape of the ramp,
since both follow the same voltage curve. A clocked comparator reads V1
against V2 once V2's source has turned off, and a lone edge never arms it,
so it reads as not balanced. V2's source is switched by an xnor of the two
edges, so that its start and its end pass the same gate. The sensor outputs
enter through an inverter of unit drive each, so both sensors see the same
load. A MIM-loaded inverter pair delays the state's data past the capture
edge, so the flip-flops take it before the sensors clear. The V2 unit is
6.3 um square, which centres the dead band at the 18 ns delay of tt.

The figures below are from ``signoff sim signoff/bbgen.toml thcomp --corner
NAME`` on the extracted netlists. The dead band is found by a bisection of
seven steps over 0% to 12% of the first edge's delay, with ideal edges, and
is given with sensor_n first and with sensor_p first. A figure below 0.1% means
that even equal edges read as not balanced, the lowest bracket of the search
(``threshold_at_search_end`` counts such brackets).

.. list-table::
   :header-rows: 1

   * - Corner
     - dead band at 18 ns (%)
     - at 6 ns (%)
     - at 47 ns (%)
     - wrong cases
     - sensor cells (ns) and flag
   * - tt
     - 4.73, 5.30
     - <0.1, 8.58
     - 4.36, 4.36
     - 0
     - 19.5, 18.2, NSLOW
   * - sf
     - 3.89, 4.73
     - <0.1, 7.92
     - 4.92, 4.92
     - 1
     - 6.3, 56.9, PSLOW
   * - fs
     - 5.30, 5.95
     - <0.1, 10.17
     - 3.52, 3.70
     - 1
     - 68.6, 6.3, NSLOW
   * - ss
     - 3.05, 5.02
     - <0.1, 8.77
     - 4.83, 5.11
     - 4
     - 50.8, 54.1, BALANCED
   * - ff
     - 5.58, 5.67
     - <0.1, 7.83
     - 3.42, 3.42
     - 0
     - 7.7, 5.4, NSLOW
   * - ss_cold
     - <0.1, 3.70
     - <0.1, <0.1
     - 2.48, 2.11
     - 4
     - no edge, state held
   * - ff_hot
     - 5.95, 6.14
     - <0.1, 8.39
     - 3.52, 3.61
     - 1
     - 1.5, 0.9, NSLOW

``thcomp_flags`` and the two rows on the dead band at 18 ns bind at tt only,
and the other corners are printed as stretch rows. The wrong cases at sf, fs,
ss and ff_hot are the 4% and 6% cases that the dead band crosses there, and
at ss the sensor cells 6.4% apart, which read BALANCED. At ss_cold the state
is taken after the ideal edges have cleared, so a lone edge and the held
states after it read undecided. With thcomp on their outputs the tt sensors
take 19.5 ns and 18.2 ns against 18.0 ns each unloaded. Each of these is a
listed miss in ``signoff/pending``. The sensor pulse follows the edge
difference within 0.34 ns at tt and 0.69 ns at ss (``thcomp_pulse``). The
bench keeps a maximum step of 0.05 ns, because a 0.2 ns step moved the dead
band at 6 ns by several points, and one corner takes about 14 minutes with
seven corners run at once.
