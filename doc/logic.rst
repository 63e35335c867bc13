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
   * - ``inv_weak``
     - slow inverter, nfet and pfet 0.42 um with L = 1 um
     - A Y VDD VSS
     - 2
   * - ``nor2_2``
     - Y = not (A or B) of double drive, with A and B at both places in the
       pfet stack
     - A B Y VDD VSS
     - 6
   * - ``aoi21``
     - Y = not (A and B or C), with A and B at both places in the nfet stack
     - A B C Y VDD VSS
     - 8
   * - ``clkinv``
     - Y = not A while CK is high (CKN low), held while CK is low
     - A CK CKN Y VDD VSS
     - 4
   * - ``statebit``
     - a latch of weak inverters, set by A and LN or by B and YB and cleared
       by B and YA while RN is high, and cleared by RNN
     - A B LN YA YB RN RNN Q QN VDD VSS
     - 12

Every device has L = 0.15 um but the slow inverter (L = 1 um) and the
latch pfets of ``statebit`` (L = 0.3 um).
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
   * - CLRN
     - input
     - asynchronous clear of the counter, active low, from the pump control
   * - P
     - output
     - CLK divided by two, high for one CLK period and low for the next
   * - LAUNCH
     - output
     - sensor launch, high from the rise of P to the fall of CLK after P falls
   * - RN
     - output
     - internal reset, active low
   * - Q2
     - output
     - counter bit of weight 4
   * - Q4
     - output
     - counter bit of weight 16
   * - VDD, VSS
     - supply
     - 1.2 V core supply and ground

P toggles on each rising edge of CLK, so it is high for exactly one CLK period
whatever the CLK duty cycle, and it is held low while RN is low. RN is buffered
from a latch of two nand2 gates. A low RESET_N clears the latch at once,
which pulls RN low, and clears a five-bit ripple counter. The counter counts
the rising edges of LAUNCH, which follows CLK while P is held low, so after
RESET_N rises it counts the edges of CLK. At a count of 20 Q4 and Q2 are high
together and set the latch, and RN rises. The internal reset therefore lasts
20 CLK periods (2 us) after RESET_N rises, however short the external pulse
was, and P rises at the next rising edge of CLK. No state that the counter
passes through below 20 has both bits high, so the decode does not glitch.

After the stretch the counter serves the pump control as its lock counter.
It counts on at one rising edge of LAUNCH in each P period, and it is cleared
while CLRN or RESET_N is low. Q2 rises at the fourth rising edge of LAUNCH
after a clear and Q4 at the sixteenth. Only RESET_N clears the latch, and
neither a clear by CLRN nor a later count of 20 moves RN. With CLRN tied high,
as in ``benches/pfd.sp``, the counter wraps every 32 P periods and RN stays
high.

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
     - high from the fall of P to the reset, longer than SHORT by the delay
       error when the delay is long
   * - SHORT
     - output
     - high from the replica edge to the reset, longer than LONG by the delay
       error when the delay is short
   * - FLAG
     - output
     - the tap was low at the last fall of P, so the delay is between 200 ns
       and 400 ns
   * - VDD, VSS
     - supply
     - 1.2 V core supply and ground

The PFD is two flip-flops with D tied to VDD, one clocked by the falling edge
of P and one by the rising edge of R. Once both are set, a nand2 and a delay
of three gates reset both, so both pulses end together and LONG less SHORT
equals the delay error. Both outputs stay high together for the reset delay,
which must be at least 1.5 ns, so that a time step of 0.5 ns cannot skip the
reset. The delay is a nor2, a nand2 and a nor2, each with its inputs tied. The
reset is asserted through the series pair of each gate and released through
the parallel pair, so the release stays quick while the assertion is slow. The
reset delay is shortest at ff_hot, where ``pfd_reset_delay`` binds it, and the
table below gives it at each corner that was run. The PFD is released with RN,
while P and the replica output are low, so the first fall of P is paired with
the replica edge launched in the same period.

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
unambiguous below 400 ns. The main run's maximum step is the deck's parameter
``max_step``, 0.2 ns unless ``signoff sim`` sets another with ``--at
max_step=VALUE``. The figures below are from ``signoff sim signoff/bbgen.toml
pfd --corner NAME`` on the extracted netlists at 0.2 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff
     - ff_hot
     - Limit
   * - wrong pairings below 190 ns (``wrong_pairing``)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - FLAG at 311 ns (``long_311_flag``)
     - 1
     - 1
     - 1
     - 1
     - 1
   * - wrong pairings on the ramp (``ramp_wrong_pairing``)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - wrong pairings after a 50 ns reset (``rearm_wrong_pairing``)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CLK edges of the stretch (``stretch_edges_min``)
     - 20
     - 20
     - 20
     - 20
     - at least 20
   * - P high time (``p_high_ns``)
     - 99.62 ns
     - 98.40 ns
     - 99.70 ns
     - 99.83 ns
     -
   * - pulse at zero error (``pulse_offset_ns``)
     - +0.45 ns
     - −1.03 ns
     - +0.69 ns
     - +0.78 ns
     - within ±1 ns at tt
   * - pulse gain (``pulse_gain``)
     - 1.013
     - 1.018
     - 1.013
     - 1.015
     - 0.9 to 1.1
   * - reset delay, the shortest pulse (``reset_pulse_min_ns``)
     - 4.40 ns
     - 11.72 ns
     - 3.30 ns
     - 2.52 ns
     - at least 1.5 ns at ff_hot
   * - dead zone (``dead_zone_ns``)
     - 0
     - 0
     - 0
     - 0
     - at most 0.25 ns

The figures of this section and of the step comparison below were made on
the divider before its counter was shared with the control. On the present
divider the pfd bench, run by ``signoff run signoff/bbgen.toml --only
drc,lvs,pex,spec``, reads the same counts and every row within its limit at
tt, ss_cold and ff_hot. P's high time reads 99.60 ns, 98.43 ns and 99.81 ns,
the pulse at zero error +0.45 ns, −1.03 ns and +0.78 ns, and the gain 1.014,
1.019 and 1.013. The reset pulse is unchanged at 4.40 ns, 11.71 ns and 2.52
ns. The largest error read with the wrong sign is now 0.22 ns at tt, because
the sweep's point at the PFD's own zero moved by 3 ps to read short. P rises
30 ps to 90 ps later after CLK, as LAUNCH, which now clocks the counter, is
more heavily loaded. The ff column and the step comparison were not run again.

A positive pulse is LONG and a negative one SHORT. The loop locks the replica
delay to P's high time less the pulse at zero error, so at tt it sits 0.83 ns
below the reference period. At ss_cold the bench reaches 100 ns with VDDR at
1.37 V, and the sharper replica edge sets SHORT early, so the pulse at zero
error is printed there but not bound (``pfd_offset_cold``). P is high for less
than one CLK period because the flip-flop's output rises later after the clock
than it falls. The comparison at about 189 ns on the ramp is held idle by the
low tap sample before it, and every later comparison is paired in one period.
The bench runs at ff_hot for ``pfd_reset_delay`` only, and the other pfd rows
bind at tt and ss_cold. With three corners run at once, each by its own
``signoff sim``, the main run took 148 s to 158 s for 9.14 us of simulation
(``run_s``), and the search on the second replica 32 s to 45 s more
(``calibration_s``). A 0.3 ns step put up to 0.34 ns of error on the pulse
widths at schematic level.

``make pfd-steps`` runs the bench at tt and ss_cold at 0.2 ns and at 0.5 ns,
prints every figure of both, and compares the two runs of each corner with
``python -m hilowell.pfdbench --compare``, which matches the comparisons one
by one. ff_hot was run the same way by hand, with ``signoff sim
signoff/bbgen.toml pfd --corner ff_hot`` with and without ``--at
max_step=0.5``. At 0.5 ns the main run takes 73 s to 75 s, about half as long.
Every count of the pfd rows (pairings, arming, FLAG, the stretch, launches in
reset) is the same at both steps, and the figures that move are these.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 0.2 ns
     - tt 0.5 ns
     - ss_cold 0.2 ns
     - ss_cold 0.5 ns
     - ff_hot 0.2 ns
     - ff_hot 0.5 ns
   * - pulse at zero error (``pulse_offset_ns``)
     - +0.45 ns
     - +0.41 ns
     - −1.03 ns
     - −1.10 ns
     - +0.78 ns
     - +0.77 ns
   * - pulse gain (``pulse_gain``)
     - 1.013
     - 1.018
     - 1.018
     - 1.018
     - 1.015
     - 1.013
   * - error read with the wrong sign (``wrong_sign_max_ns``)
     - 0.47 ns
     - 0.21 ns
     - 0.59 ns
     - 0.63 ns
     - 0.44 ns
     - 0.43 ns
   * - dead zone (``dead_zone_ns``)
     - 0
     - 0.20 ns
     - 0
     - 0
     - 0
     - 0
   * - reset delay (``reset_pulse_min_ns``)
     - 4.40 ns
     - 4.45 ns
     - 11.72 ns
     - 11.58 ns
     - 2.52 ns
     - 2.60 ns

.. list-table::
   :header-rows: 1

   * - Change from 0.2 ns to 0.5 ns
     - tt
     - ss_cold
     - ff_hot
   * - largest change of a LONG or SHORT width (``width_change_max_ns``)
     - 0.37 ns
     - 0.25 ns
     - 0.38 ns
   * - largest change of LONG less SHORT (``pulse_change_max_ns``)
     - 0.18 ns
     - 0.24 ns
     - 0.13 ns
   * - the same less the change of the delay error
       (``pulse_less_error_change_max_ns``)
     - 0.19 ns
     - 0.14 ns
     - 0.15 ns
   * - comparisons read otherwise (``reading_changes``)
     - 1
     - 0
     - 0

The replica delay itself moves with the step, by up to 0.20 ns at ss_cold, and
by 0.18 ns to 0.19 ns on the comparisons after the reset in operation, which
is where LONG less SHORT changes most there. The one reading that changes at
tt is the sweep's point at −0.47 ns, 0.003 ns long at 0.2 ns and 0.04 ns short
at 0.5 ns, which lies at the PFD's own zero. The dead zone at tt grows to
0.20 ns, inside its limit. ``pfd_offset_cold`` reads −1.10 ns at ss_cold at
0.5 ns, past its 1 ns as at 0.2 ns, and every other pfd row holds at 0.5 ns at
the corners where it binds.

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
ff_hot, where the sensors take about 1 ns, the comparator in the generator
reads NSLOW and BALANCED in alternate windows, so the dead band does not hold
there. No requirement binds the comparator at ff_hot. The
state is written after LAUNCH falls and holds until the next window with an
edge, so a window without an edge changes nothing, and from reset DECIDED
stays low until an edge has come. The control reads the state of a window one
period later.

Each sensor enters through a clocked inverter (``clkinv``), which follows it
while LAUNCH is high and holds its level while LAUNCH is low, so the sensors
may clear as soon as the window closes. A pair of cross-coupled nor gates
marks the first edge. ``none`` falls at the first edge and ``stop`` at the
second or at the end of the window, and each is buffered twice into ``go``
and ``halt`` so that the ramps start and stop on sharp edges. PULSE is the
nor of ``none`` and the inverted ``stop``.

The dead band is a ratio of charges. A pfet and a pass nfet charge V1 on
twenty MIM squares of 5.5 um from the launch to the first edge, and an
identical pair charges V2 on one square of 4.45 um from the first edge to the
second. With V2's wiring and devices the ratio of the two capacitances sets
V2 past V1 at about 5% of the first edge's delay. A dummy nfet on V2, of half
the pass nfet's width, takes back the charge that the pass nfet leaves when
``halt`` falls. Once LAUNCH has fallen, a buffered strongarm compares V1 with
V2, and a slow inverter later ``done`` clears both ramps. The state is two
latch bits (``statebit``) written by ratioed nfet stacks: x (PSLOW or
BALANCED) is set when sensor_n came first, and when sensor_p came first it is
set or cleared by the strongarm; y is the mirror image. The decode of x and y
gives the four outputs.

The comparator has 129 transistors, against 159 in the first drawing. Its
power at tt on ideal edges over the cases at 4% and 6% is 6.4 uW
(``thcomp_power``), against 8.9 uW for the first drawing's extracted netlist
run by hand in the same bench, and the plan leaves it about
2 uW (``hilowell:miss:thcomp_power``). By hand, V1's 1.2 pF charged to about
0.2 V from VDD every 200 ns takes about 1.4 uW of that.

Benches
~~~~~~~

``benches/thcomp.sp`` runs the comparator on ideal edges: a window without
an edge from reset, 4% and 6% of an 18 ns first edge in both orders, lone
edges, windows without an edge after each state, and the cases at 6% right
after a window without an edge (``thcomp_after_empty``). The first five cases run
at a maximum step of 0.05 ns, and every case runs again at the loop's 0.5 ns.
``thcomp_flags`` counts the wrong flags at the fine step (and of the cases
that only the coarse step runs), ``thcomp_flags_coarse`` at 0.5 ns and
``thcomp_step_agreement`` the cases whose flags differ between the steps.
``benches/thcomp_sensors.sp`` runs the comparator on the sensor cells at zero
bias for three windows at both steps (``thcomp_sensor_flags`` and
``thcomp_sensor_steps``). ``benches/thcomp_search.sp`` bisects the dead band
in both orders at 18 ns, between 2% and 8% with a resolution of 0.09%. Each of
its runs repeats the period, so that the compared window starts with the edges
of the window before held, as in operation. The benches set ``bypass=0``,
because with bypass on ngspice integrated V2 in jumps and the flags moved.

The figures below are from ``signoff sim signoff/bbgen.toml thcomp --corner
NAME`` and the same for ``thcomp_sensors`` on the extracted netlists. The
pulse error at 0.05 ns is of the 6% case alone, and at 0.5 ns also of the
lone edge's run to the end of the window.

.. list-table::
   :header-rows: 1

   * - Corner
     - wrong cases, 0.05 ns
     - wrong cases, 0.5 ns
     - sensor cells (ns) and flag
     - pulse error (ns), 0.05 ns and 0.5 ns
   * - tt
     - 0
     - 0
     - 18.12, 18.19, BALANCED
     - 0.24, 0.30
   * - sf
     - 1
     - 0
     - 6.96, 56.60, PSLOW
     - 0.11, 0.14
   * - fs
     - 0
     - 0
     - 52.59, 6.30, NSLOW
     - 0.40, 0.58
   * - ss
     - 0
     - 1
     - 47.03, 54.06, PSLOW
     - 0.37, 0.52
   * - ff
     - 0
     - 0
     - 7.39, 5.46, NSLOW
     - 0.15, 0.23
   * - ss_cold
     - 7
     - 7
     - no edge, state held
     - 0.57, 0.63
   * - ff_hot
     - 0
     - 0
     - 1.66, 0.93, NSLOW; at ff_hot, where the sensors take about 1 ns, the
       comparator in the generator reads NSLOW and BALANCED in alternate
       windows, so the dead band does not hold there
     - 0.12, 0.20

At sf the case at 4% with sensor_p first reads no state at 0.05 ns, and at ss
the case at 6% with sensor_p first reads no state at 0.5 ns. Both lie within
0.3% of the dead band's edge, where the strongarm's outputs stall near 0.5 V
for tens of ns and ``done`` clears the ramps before it has decided (seen in
probe runs of the extracted bench with its inner nodes written out, which are
not part of the project). Right after a window without an edge the cases at
6% read BALANCED in both orders at tt, sf and ss. At ss_cold
every case with an edge after the first reads BALANCED. Each is a listed miss
in ``signoff/pending``, and the rows at those corners are stretch rows. The
ss_cold and ff_hot runs are made by ``make thcomp-dead-band``.

Dead band
~~~~~~~~~

``make thcomp-dead-band`` runs the search at first edges of 6, 18 and 47 ns at
every corner and writes the table below. Only 18 ns at tt binds
(``thcomp_threshold_n_first`` and ``thcomp_threshold_p_first``). A bound
(``<`` or ``>``) is an end of the search from 2% to 8%: the pair reads as not
balanced, or as BALANCED, over the whole search.

.. include:: thcomp_dead_band.rst

At 18 ns the dead band lies between 4.30% and 5.80% over the 27 °C corners.
It follows the window before. After a window with both edges, V1 starts
when the held edges clear, about 3 ns after the launch at tt in a probe run,
but after a window without an edge it starts at the launch. The first decision
after reset or after such a window therefore has a wider dead band: a copy of
the search deck with a single period, from 0% to 12%, read 5.86% and 6.05% at
tt against 5.02% and 5.11% with the period repeated, and the cases of
``thcomp_after_empty`` read BALANCED at tt, sf and ss
(``hilowell:miss:thcomp_after_empty``). The searches at 6 ns and 47 ns
leave the 4% to 6% band at most corners
(``hilowell:miss:thcomp_dead_band_6ns`` and
``hilowell:miss:thcomp_dead_band_47ns``).
