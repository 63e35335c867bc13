Threshold sensors
=================

The two sensors tell the generator which device is slow. A rising edge on
LAUNCH starts both. The nMOS sensor passes it through an nfet with its gate at
VDD, which leaves its node about one threshold below VDD, so the gate that
senses that node works near or below threshold and its delay follows the
nfet's threshold and VPW. The pMOS sensor passes the inverted launch through a
pfet with its gate at VSS and follows the pfet's threshold and VNW in the same
way. The threshold comparator of the generator compares the two output edges.
A sensor that is slower than the other marks its device as the slow one. The
sensors sit in the band of the replica's deep n-well island, with their nfets
in its P-well and their pfets in its N-well, and run on VDD. They are sized
and measured with the comparator on their outputs, because its input stage is
their load in the generator.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - LAUNCH
     - input
     - rising edge starts both sensors, low clears them
   * - OUT
     - output
     - rises one sensor delay after LAUNCH, falls once LAUNCH is low
   * - VDD
     - supply
     - 1.2 V core supply
   * - VSS
     - supply
     - ground
   * - VNW
     - bias
     - N-well of the pfets
   * - VPW
     - bias
     - P-well of the nfets

In the cell ``island``, the sensors share LAUNCH and VDD, their outputs are SN
(``sensor_n``) and SP (``sensor_p``), and VSS, VNW and VPW are the replica's.
LAUNCH, SN and SP leave the island on met3 at its top edge, and VDD on met2.
In the generator SN and SP each drive one input stage of ``thcomp``, whose
gates on that net are a pfet of W/L 0.84/0.15 and an nfet of 0.42/0.15.

Construction
------------

Each sensor is one unit. In ``sensor_n`` the pass nfet feeds the gate of a
sensing nfet, which discharges the sensing node through a second nfet driven
by LAUNCH. A pfet driven by LAUNCH precharges the sensing node while LAUNCH is
low. The two nfets and the precharge pfet form a nand of the pass node and the
launch. A level restorer pfet, driven by the sensing node, pulls the pass node
to VDD once the sensing node has fallen, so no crowbar current flows after the
cell has switched. ``sensor_p`` is the dual: an inverter makes LB from
LAUNCH, the pass pfet passes the falling LB, and a nor of the pass node and
LB with a restorer nfet senses it.

The sensing node of ``sensor_n`` falls slowly, so its output inverter is
followed by two more inverters, which sharpen the rising edge of OUT. With
the output inverter alone, OUT took 6.4 ns at tt and 19.7 ns at fs from 10%
to 90% of VDD, in a scratch deck on the extracted cells with the comparator
on the outputs. In ``sensor_p`` one inverter after the output inverter makes
OUT rise. Every output stage has its nfet in VPW and its pfet in VNW.

.. list-table::
   :header-rows: 1

   * - Device
     - sensor_n (W/L, um)
     - sensor_p (W/L, um)
   * - pass device
     - nfet 1.12/0.15, gate at VDD
     - pfet 1.26/0.15, gate at VSS
   * - sensing device and its launch device in series
     - nfet 2/0.15, twice
     - pfet 2/0.15, twice
   * - precharge by the launch
     - pfet 0.42/0.15
     - nfet 0.42/0.15
   * - level restorer
     - pfet 0.42/1
     - nfet 0.42/1
   * - inverters
     - three in series, each nfet 0.42/0.15 and pfet 0.84/0.15
     - two, of the same size
   * - transistors
     - 11
     - 11

The sensing node has no keeper while LAUNCH is high. It is held by the
precharge device until the launch and by the sensing device once it has
switched, and in between it is discharged only by the sensing device, which
is the measurement. A keeper that fights the sensing device makes each sensor
depend on the other device as well, and it slowed the nMOS sensor further at
fs. On an earlier sizing with such a keeper (W/L 0.42/1), ``signoff sim
signoff/bbgen.toml sensors --corner fs`` found the fs balance only at
VPW = 0.40 V, beyond the P-well clamp.

The precharge device in each unit clears the sensing node as soon as LAUNCH
falls, whatever the chain had reached, and that turns the restorer off. A
restorer can therefore not hold a cell in the wrong state, as restorers of
W/L 0.42/1 and 0.42/2 did in the plan's studies.

The pass widths set the balance. Pass widths of 0.42 um to 1.26 um were
compared on the extracted cells at fs, at the points where
``benches/lockpoint.sp`` finds a replica delay of 100 ns, with a scratch deck
that is not part of the project. Wider pass devices keep the sensors less deep in
subthreshold and move the fs balance locus toward lower VPW. With a 0.42 um
pass nfet the locus did not meet that line at any VPW up to 0.40 V.

The nfet width of 1.12 um matches the two delays at tt and zero bias with the
1.26 um pass pfet when the comparator loads both outputs: 18.1 ns each, a gap
of 0.06%. The two added inverters slowed the nMOS sensor of the earlier 0.84 um
nfet from 18.3 ns to 20.6 ns, against 18.1 ns for the pMOS sensor, a gap of
13.0%. Pass nfets of 1.0, 1.1, 1.2 and 1.3 um then gave gaps of 8.2%, 1.3%,
−4.5% and −9.3%. These figures come from ``signoff sim signoff/bbgen.toml
sensor_window --corner tt`` on copies of the project with the width changed.
A narrower pass pfet cannot close such a gap from the other side. At 0.9 um
it slowed the loaded pMOS sensor from 18.1 ns only to 19.0 ns, in a scratch
deck with the comparator's earlier drawing.

The output stages and the wider nfet lower the size of the nMOS sensor's
slope against VPW that ``make sensors`` prints, by 0.2 to 0.9 points per
100 mV at the 27 °C corners (from −31.7% to −31.3% at tt and from −27.3% to
−26.4% at sf). The added inverters add a delay that depends far less on VPW
than the sensing node does. The pMOS sensor's slope moved by at most 0.3
points (fs).

Both sensors are row cells of ``hilowell.rowcell``: the nfets in one row over
VSS and a VPW tap strip, the pfets in an N-well row under VDD and a VNW tap
strip, and the nets on met2 tracks between the rows. ``sensor_n`` covers
83.9 um² and ``sensor_p`` 76.3 um², by ``signoff run signoff/bbgen.toml``.
Each is signed off on its own in DRC, LVS and extraction, and again inside
``island``. The two sensors add 22 transistors to the generator's count,
which ``make`` prints against the budget of 800.

Timing
------

The comparator decides within a window after each launch, and LAUNCH stays
high for 170 ns of every 200 ns period so that the falling edge of P does not
clear the chains before the window closes. At tt, sf, fs, ss and ff at
27 °C, over VPW from 0 V to 0.40 V and VNW from 0.80 V to 1.95 V, the faster
sensor's edge comes within 53.6 ns of the launch at the latest (ss), so the
comparator always has an edge to decide on there. The slower edge comes after
the window at some points of sf and ss, up to 270 ns. Both chains are back at
rest 29 ns after LAUNCH falls at every point that the window runs cover, and
at 27 °C the second and third launches repeat the first within 0.9 ns.

The comparator reads each output through a clocked inverter, whose switching
lags the input's half-VDD point by more on a slow edge than on a fast one.
Both outputs must therefore rise quickly, so that the comparator sees the
difference of the two delays. The row ``sensor_edge`` bounds the longer 10%
to 90% rise time of the two outputs at zero bias (``edge_max_ns``) to 1 ns.
It is 0.53 ns at tt (``sensor_n``, against 0.43 ns for ``sensor_p``),
0.83 ns at sf (``sensor_p``), 0.96 ns at fs (``sensor_n``, whose nfets are
slow there), 0.79 ns at ss and 0.43 ns at ff, from ``signoff sim
signoff/bbgen.toml sensor_window --corner NAME``. The bench's maximum step
of 0.2 ns makes these figures read up to 0.1 ns long. A scratch deck on the
same extracted cells and load at a 0.02 ns step gave 0.44 ns (``sensor_n``)
and 0.34 ns (``sensor_p``) at tt, and 0.92 ns and 0.27 ns at fs.

At ss_cold the sensors take 1.16 us (nMOS) and 2.76 us (pMOS) at zero bias,
and the nMOS sensor's output rises in 10.5 ns from 10% to 90% of VDD. At 154
of the 216 grid points neither edge comes within 170 ns, so the
comparator is undecided there, and so it is in 9 of the 18 window runs. Only
points with VPW at 0.30 V or more give an nMOS edge in time, and no pMOS edge
comes within 400 ns anywhere. This is the only run in which a point is
undecided. At ff_hot the sensors take 1.7 ns and 0.9 ns, so 5% of the shorter
one is 46 ps, below what a PFD can resolve. Both runs are crossings outside
the specification's loop corners.

Figures
-------

The figures come from ``make sensors``, which runs ``benches/sensors.sp`` with
``signoff sim signoff/bbgen.toml sensors --corner NAME`` at the seven corners
and at tt with ``--at vdd=1.14`` and ``--at vdd=1.26``, and
``benches/lockpoint.sp`` at fs, on the extracted netlists. The sensor bench
simulates the two sensor cells, and the lock-point bench the island, each
with the extracted ``thcomp`` on the sensor outputs as in the generator: its
LAUNCH on the sensors' launch, SN and SP on the outputs, RN high and its
outputs open. The sensor bench measures each delay from LAUNCH rising
through half of VDD to OUT rising through half of VDD, over a grid of VPW in
steps of 50 mV and VNW in steps of 50 mV, in a window of 400 ns, two
comparator periods. The zero-bias delays are taken again in a window of
30 us, which holds the slowest sensor at ss_cold. That run goes on until both
outputs are above 95% of VDD, and it also gives each output's rise time from
10% to 90% of VDD. The gap is the nMOS delay less the pMOS delay over their
mean, so it is positive when the nfet is slow.
Slopes are per 100 mV of forward bias on the sensor's own well. The window
runs launch three times with LAUNCH high for 170 ns of each 200 ns, at the
four corners of the well ranges and at zero bias, and count the sensor nodes
that are not at rest 199 ns after each launch. ``hilowell.sensorbench``
computes the figures from the lines that the decks print.

At ss_cold no edge comes within the 400 ns window at 96 grid points, so the
tables give no slopes, gaps or loci there. The loaded ss_cold run took 7.6 CPU
minutes, and at its cost per simulated microsecond a 3 us window would take
about 50, beyond the 30 minutes that signoff allows a run.

The comparator's response to the first edge slows the second sensor's output
slightly, so a loaded delay depends a little on which edge comes first. The
printed nMOS slope at tt spans the two orders, since the pMOS edge comes
first at zero bias and the nMOS edge at VPW = 0.05 V.

.. include:: sensors_figures.rst

In ``signoff run signoff/bbgen.toml`` four project rows run the same deck as
the bench ``sensor_window`` at tt, sf, fs, ss and ff, and the lock-point bench
runs at fs for a fifth. The rows set ``grid_edges = 1``, so that each grid
run stops at the first edge, which is all that the window's rows need. The
comparator makes every run several times as costly as the open cells, and a
grid run that waits for the slower edge runs up to 270 ns at sf and ss. The
map of both edges is left to ``make sensors``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Bench
     - Corners
   * - ``sensor_balance``
     - gap at zero bias at most 2%
     - ``sensor_window``
     - tt
   * - ``sensor_late_points``
     - no grid point without an edge within 170 ns
     - ``sensor_window``
     - tt, sf, fs, ss, ff
   * - ``sensor_clear``
     - no sensor node left at the next launch
     - ``sensor_window``
     - tt, sf, fs, ss, ff
   * - ``sensor_edge``
     - longer 10% to 90% rise of the outputs at zero bias at most 1 ns
     - ``sensor_window``
     - tt, sf, fs, ss, ff
   * - ``fs_balance_inside_clamp``
     - lock point at or below the P-well clamp at 0.37 V
     - ``lockpoint``
     - fs

Balance at sf and fs
--------------------

.. figure:: sensors_loci.png

   Balance loci of the sensor cells at the 27 °C corners, the fs locus of the
   island's sensors, the line of a 100 ns replica delay at fs and the clamps,
   from ``make sensors``.

At fs the balance locus meets a replica delay of 100 ns at VPW = 0.341 V and
VNW = 1.703 V, on the island's sensors and replica in ``benches/lockpoint.sp``.
That point lies 29.3 mV below the P-well clamp at 0.37 V and 176.9 mV below the
N-well clamp at 1.88 V. Row 3 at fs can therefore be met inside the limits,
but the loop's last steps toward balance must stay below 29.3 mV, and the
clamp comparator's offset must be smaller still, or the P-well clamp blocks
the final approach. The behavioural loop model ends the fs approach 33.4 mV
below the clamp (``doc/loop.rst``), and the loop run must show it too. The 0.84 um pass nfet with a single output inverter placed the point
21.0 mV below the clamp, and the 0.7 um nfet 6.4 mV below it, both with the
comparator on the outputs (``signoff sim signoff/bbgen.toml lockpoint
--corner fs``, with the comparator's earlier drawings). A wider pass nfet
speeds the slow nMOS sensor at fs and moves the locus toward lower VPW. The
sensor cells alone place the fs locus at VNW = 1.672 V for VPW = 0.35 V, and
the island at 1.673 V, so the two benches agree to 1 mV on that line.

.. figure:: sensors_gap_sf.png

   Gap of the sensor cells at sf against VNW, for three values of VPW, from
   ``make sensors``.

At sf the nfet is the fast device and VPW may not go below 0 V, so only VNW
can move toward balance. At the best point inside the limits, VPW = 0 V and
VNW = 0.80 V, the gap is 72.6%. The pMOS sensor would come within 10% of the
nMOS sensor only at VNW = 0.652 V and balance at 0.630 V, below the 0.80 V
limit, where the kit's models are also extrapolated. The open cells of the
0.7 um sizing read 87.3% at that point, and the loaded cells with the 0.84 um
nfet and a single output inverter 80.4%. The comparator slows the fast nMOS
sensor there more than the slow pMOS sensor, and the two added inverters
delay it further, which narrows the gap. This record of row 3 at sf under the
out-of-reach rule therefore comes from the bench's load and the output
stages, partly through the lower nMOS slope given under Construction, and not
from a design attempt at sf.

The gap at zero bias moves with VDD: +19.4% at 1.14 V and −16.2% at 1.26 V on
a tt die. At sf and fs the zero-bias gap is beyond 156%, so a 5% change of VDD
does not change which device reads slow.

The balance loop's gain is the sensor delay times the well step per ns of
pulse times the gap's slope against the wells. At the fs lock point the sensor
takes 14.2 ns, so 5% of it is 0.71 ns, and the gap changes by −413%/V on VPW
and −132%/V on VNW. The gain itself is computed by the loop model
(``doc/loop.rst``, ``make loop-model``).

Not covered
-----------

The sensors were not simulated with mismatch. Their power is not measured on
its own. It is part of the loop bench's ``power_uw``. The figures are those of
the extracted netlists, whose capacitors follow the corner's ``cap`` setting,
typical except at ss_cold and ff_hot. The nfet model is valid for forward body
bias up to 0.3 V and the pfet model up to 0.1 V, so the figures with VPW above
0.3 V or VNW more than 0.1 V below VDD are extrapolated by the models.

The load is the comparator as drawn when these figures were made, with a
clocked inverter on each input. A change of its input stage moves the
balance, which ``sensor_balance`` then shows. At ff_hot the delays are about
1 ns against the bench's maximum step of 0.2 ns, so the slopes printed there
are not resolved.
