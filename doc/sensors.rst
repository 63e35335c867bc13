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
in its P-well and their pfets in its N-well, and run on VDD.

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

Construction
------------

Each sensor is one unit. In ``sensor_n`` the pass nfet feeds the gate of a
sensing nfet, which discharges the sensing node through a second nfet driven
by LAUNCH. A pfet driven by LAUNCH precharges the sensing node while LAUNCH is
low. The two nfets and the precharge pfet form a nand of the pass node and the
launch. A level restorer pfet, driven by the sensing node, pulls the pass node
to VDD once the sensing node has fallen, so no crowbar current flows after the
cell has switched. An inverter drives OUT. ``sensor_p`` is the dual: an
inverter makes LB from LAUNCH, the pass pfet passes the falling LB, and a nor
of the pass node and LB with a restorer nfet senses it. A second inverter
makes OUT rise.

.. list-table::
   :header-rows: 1

   * - Device
     - sensor_n (W/L, um)
     - sensor_p (W/L, um)
   * - pass device
     - nfet 0.7/0.15, gate at VDD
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
     - one, nfet 0.42/0.15 and pfet 0.84/0.15
     - two, of the same size
   * - transistors
     - 7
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
pass nfet the locus did not meet that line at any VPW up to 0.40 V. The nfet width
of 0.7 um matches the two delays at tt and zero bias with the 1.26 um pass
pfet.

Both sensors are row cells of ``hilowell.rowcell``: the nfets in one row over
VSS and a VPW tap strip, the pfets in an N-well row under VDD and a VNW tap
strip, and the nets on met2 tracks between the rows. ``sensor_n`` covers
54.1 um² and ``sensor_p`` 76.3 um², by ``signoff run signoff/bbgen.toml``.
Each is signed off on its own in DRC, LVS and extraction, and again inside
``island``. The generator beside the replica holds 18 transistors so far,
against the budget of 500, as ``make`` prints.

Timing
------

The comparator decides within a window after each launch, and LAUNCH stays
high for 170 ns of every 200 ns period so that the falling edge of P does not
clear the chains before the window closes. At tt, sf, fs, ss and ff at
27 °C, over VPW from 0 V to 0.40 V and VNW from 0.80 V to 1.95 V, the faster
sensor's edge comes within 54.0 ns of the launch at the latest (ss), so the
comparator always has an edge to decide on there. The slower edge comes after
the window at some points of sf and ss, up to 269 ns. Both chains are back at
rest 29 ns after LAUNCH falls at every point that the window runs cover, and
at 27 °C the second and third launches repeat the first within 1.1 ns.

At ss_cold the sensors take 1.18 us (nMOS) and 2.76 us (pMOS) at zero bias.
At 157 of the 216 grid points neither edge comes within 170 ns, so the
comparator is undecided there, and so it is in 9 of the 18 window runs. Only
points with VPW at 0.30 V or more give an nMOS edge in time, and no pMOS edge
comes in time anywhere. This is the only run in which a point is undecided. At ff_hot the sensors take 1.4 ns and 0.8 ns, so 5% of
the shorter one is 41 ps, below what a PFD can resolve. Both runs are
crossings outside the specification's loop corners.

Figures
-------

The figures come from ``make sensors``, which runs ``benches/sensors.sp`` with
``signoff sim signoff/bbgen.toml sensors --corner NAME`` at the seven corners
and at tt with ``--at vdd=1.14`` and ``--at vdd=1.26``, and
``benches/lockpoint.sp`` at fs, on the extracted netlists. The sensor bench
simulates the two sensor cells. It measures each delay from LAUNCH rising
through half of VDD to OUT rising through half of VDD, over a grid of VPW in
steps of 50 mV and VNW in steps of 50 mV, in a window of 3 us. The zero-bias
delays are taken again in a window of 30 us, which holds the slowest sensor
at ss_cold. The gap is the nMOS delay less the pMOS delay over their mean, so
it is positive when the nfet is slow. Slopes are per 100 mV of forward bias on
the sensor's own well. The window runs launch three times with LAUNCH high for
170 ns of each 200 ns, at the four corners of the well ranges and at zero
bias, and count the sensor nodes that are not at rest 199 ns after each
launch. ``hilowell.sensorbench`` computes the figures from the lines that the
decks print.

.. include:: sensors_figures.rst

In ``signoff run signoff/bbgen.toml``, the sensor bench runs at tt, sf, fs, ss
and ff for three project rows, and the lock-point bench at fs for a fourth.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Corners
   * - ``sensor_balance``
     - gap at zero bias at most 2%
     - tt
   * - ``sensor_late_points``
     - no grid point without an edge within 170 ns
     - tt, sf, fs, ss, ff
   * - ``sensor_clear``
     - no sensor node left at the next launch
     - tt, sf, fs, ss, ff
   * - ``fs_balance_inside_clamp``
     - lock point at or below the P-well clamp at 0.37 V
     - fs

Balance at sf and fs
--------------------

.. figure:: sensors_loci.png

   Balance loci of the sensor cells at the 27 °C corners, the fs locus of the
   island's sensors, the line of a 100 ns replica delay at fs and the clamps,
   from ``make sensors``.

At fs the balance locus meets a replica delay of 100 ns at VPW = 0.357 V and
VNW = 1.762 V, on the island's sensors and replica in ``benches/lockpoint.sp``.
That point lies 12.8 mV below the P-well clamp at 0.37 V and 118.3 mV below the
N-well clamp at 1.88 V. Row 3 at fs can therefore be met inside the limits,
but the loop's last steps toward balance must stay below 12.8 mV, not the
25 mV that the plan assumed, and the clamp comparator's offset must be
smaller still, or the P-well clamp blocks the final approach. The behavioural
loop model and the loop run must show this. The sensor cells alone place the
fs locus at VNW = 1.760 V for VPW = 0.35 V, and the island at 1.786 V, so the
two benches agree to 27 mV on that line.

.. figure:: sensors_gap_sf.png

   Gap of the sensor cells at sf against VNW, for three values of VPW, from
   ``make sensors``.

At sf the nfet is the fast device and VPW may not go below 0 V, so only VNW
can move toward balance. At the best point inside the limits, VPW = 0 V and
VNW = 0.80 V, the gap is 87.3%. The pMOS sensor would come within 10% of the
nMOS sensor only at VNW = 0.619 V and balance at 0.597 V, below the 0.80 V
limit, where the kit's models are also extrapolated. This is the first record
of row 3 at sf under the out-of-reach rule.

The gap at zero bias moves with VDD: +20.0% at 1.14 V and −17.7% at 1.26 V on
a tt die. At sf and fs the zero-bias gap is beyond 160%, so a 5% change of VDD
does not change which device reads slow.

The balance loop's gain is the sensor delay times the well step per ns of
pulse times the gap's slope against the wells. At the fs lock point the sensor
takes 15.2 ns, so 5% of it is 0.76 ns, and the gap changes by −447%/V on VPW
and −126%/V on VNW. The gain itself is computed by the loop model, which is
not built yet.

Not covered
-----------

The sensors were not simulated with mismatch. Their power is not measured on
its own. It is part of the loop bench's ``power_uw``. The figures are those of
the extracted netlists, whose capacitors follow the corner's ``cap`` setting,
typical except at ss_cold and ff_hot. The nfet model is valid for forward body
bias up to 0.3 V and the pfet model up to 0.1 V, so the figures with VPW above
0.3 V or VNW more than 0.1 V below VDD are extrapolated by the models.
