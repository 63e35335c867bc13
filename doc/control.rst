Pump control
============

The pump control applies the loop model's rule table (*hilowell architecture*,
section Operation, and ``doc/loop.rst``) to the pulses of the PFD and the
threshold comparator, and drives the four pump switches, the pair-move current
select, the P-well keeper and LOCK. It is the cell ``control`` (256
transistors), built in one row of the project's logic cells, and its rule table
is also drawn alone as the cell ``rules`` (106 transistors) for the operating
point bench. Both are clean in DRC, LVS and extraction in ``signoff run
signoff/bbgen.toml``. Every figure on this page comes from the control benches
in that run (``control_rules``, ``control_pulses`` and ``control`` at a 0.5 ns
maximum step, ``band_latch`` at 0.1 ns) on the extracted netlists, except where
another run is named.

Pins
----

=====================  =========  ==================================================================
Pin                    Direction  Meaning
=====================  =========  ==================================================================
LONG, SHORT, FLAG      input      the PFD's outputs; FLAG (the middle tap low) reads long by a whole
                                  pulse cap
P, CLK, LAUNCH, RN     input      the divider's outputs and the reference clock
PULSE                  input      the comparator's sensor pulse, from the first sensor edge to the
                                  second or to the window's end
NSLOW, PSLOW, DECIDED  input      the comparator's state; BALANCED is DECIDED without NSLOW or PSLOW,
                                  so the control does not take BALANCED
PWF, PWR, NWF, NWR     input      the block flags: P-well forward, P-well reverse, N-well forward and
                                  N-well reverse blocked
KP, AV                 input      VPW below 0.02 V, and VNW above VDD
IB                     input      the pulse caps' bias current, flowing in; 0.5 uA in every bench,
                                  from a source that stands in for the bias block, which is not built
Q2, Q4                 input      the divider's counter bits of 4 and 16
NW_FWD, NW_REV,        output     the four pump switches, high while the pump runs
PW_FWD, PW_REV
PAIR                   output     high during a pair move, to select the pair-move currents
KEEP                   output     high while the keeper holds VPW at its tap
LOCK                   output     delay locked
CLRN                   output     clears the divider's counter while low
=====================  =========  ==================================================================

How it works
------------

A delay error is LONG without SHORT, SHORT without LONG, or FLAG while P is
low. Two slow inverters of alike rising and falling delays delay the error by
the band. An error still present when its delayed copy rises sets the
out-of-band latch, and the delayed error then passes whole as the move, so
that a move's width is the error and not the error less the band. A direction
latch set by the long error and cleared by the short one steers the move to
ML or MS. The out-of-band latch is cleared while P and CLK are both high,
before any error can begin, and is set throughout the reset.

The band latch takes the out-of-band latch's state while LAUNCH is low and
holds it through the next period. Its hold inverter's paths to both rails are
open while it is written, so that a write never fights the hold. Since the
control stores no sensor pulse, the pair move is made on the comparator's live
PULSE of the next period (PAIR), gated by the band state of the comparison
before and steered by the state that the comparator holds. The loop model
follows this timing (``doc/loop.rst``).

Each move pulse is cut by a pulse cap: a node held at VDD and discharged at a
current mirrored from IB, whose inverter ends the pulse. The delay moves and
the pair move have a cap each, so that a pair move cannot use up the cap of a
delay move in the same period. The rule table's gates then give each pump
switch from ML, MS and PAIR, the state, the block flags and AV, with the
replacement rules of the plan. The keeper latch closes at reset and on a
P-well reverse move wanted while KP is high (on MS under any state but NSLOW,
or on the pair move under PSLOW), and opens on a P-well forward move made.

LOCK shares the divider's counter (*hilowell architecture*, section Limits and
start-up). The counter counts LAUNCH while the band state disagrees with LOCK
and is held clear by CLRN while they agree. LOCK is set at a count of 16 after
a run in band (Q4) and cleared at 4 (Q2), by FLAG and by the reset. At the end
of the stretch the band state reads out of band and LOCK is low, so they agree
and the counter, at 20, is cleared.

Rule table
----------

``control_rules`` sets every threshold state (NSLOW, PSLOW, BALANCED and none
decided since reset), every delay state (its move pulse held high) and every
combination of the six flags on the extracted ``rules`` cell, 768 operating
points, and its post script compares each switch output and the keeper with
``loopmodel.rule_table``. The keeper is compared where the table sets or
clears it, and elsewhere holds its state. At tt no point disagrees. The pair
current select is PAIR itself and is checked in the sequence below.

Moves, band and caps
--------------------

``control_pulses`` runs the extracted control alone over 12 comparisons at tt,
ss and ff: errors of 1.5 ns and 2.5 ns each way, 0.5 ns, 10 ns each way and
FLAG, and sensor pulses of 1, 2 and 10 ns under NSLOW.

=====================================================  =====  =====  =====
Figure                                                 tt     ss     ff
=====================================================  =====  =====  =====
delay move cut by the cap, longest output (ns)         3.26   3.86   2.87
pair move cut by the cap, longest output (ns)          3.26   4.08   2.80
delay move less an error of 2.5 ns, largest (ns)       0.39   0.74   0.22
pair move less a sensor pulse of 2 ns, largest (ns)    0.19   0.99   0.08
error of +1.5 ns                                       moves  holds  moves
error of -1.5 ns                                       holds  holds  moves
errors of 2.5 ns and more, and of 0.5 ns               right  right  right
sensor pulse of 2 ns                                   moves  moves  moves
sensor pulse of 1 ns                                   moves  holds  moves
=====================================================  =====  =====  =====

The caps stay within the 4.4 ns that keeps a step at the delay-move currents
within 17 mV (DR-17), at all three corners. They are shorter than the loop
model's 4.0 ns, which keeps the steps smaller and slows only the largest
corrections. Neither cap has a MIM unit: each timing node is its own wiring
and device capacitance, beside the gates that it ends, and the delay moves'
node, which carries less wiring, has a current source five times as long.

The band is wider than the model's 1 ns and not alike each way: the error
pulse is stretched by about 0.9 ns in the gates and the wiring of the long row
before it reaches the band's delay, so an error of 1.5 ns reads in band on the
short side at tt and on both sides at ss. The P-well switches' pulses run 0.3
to 0.4 ns longer than the N-well ones. At ss a sensor pulse of 2 ns moves the
P-well half for only 1.01 ns, and one of 1 ns moves no well. These are listed
as ``hilowell:miss:control_band``, ``hilowell:miss:control_short_pair`` and
``hilowell:miss:control_move_width``, and the stretch row
``control_band_tt_ss`` prints the band. The rule table's gates sit at the end
of the row, beside the gates that make ML, MS and PAIR, so that the move
pulses reach them on short wiring; in the drawing before, with the rule table
first, the 2 ns sensor pulse moved no well at ss.

The pair cap by hand: at tt the pair cap's source sinks 3.92 uA with IB at
0.5 uA (an operating point of the extracted ``pulsecap`` with its node at
0.8 V and the gate at the 0.793 V that the diode in ``pulsecap_ib`` sets), its
inverter trips at 0.624 V (a DC sweep of the same cell), and the node carries
3.75 fF of extracted wiring and about 3 fF of device capacitance (two drains
and the inverter's gates), 6.75 fF in all. The ramp from VDD to the trip then
takes 6.75 fF x 0.576 V / 3.92 uA = 0.99 ns. The extracted control on the
pulse bench's plan at tt, run by hand with the node saved, fell from its peak
of 1.28 V, where the request's rise had coupled it, to the trip in 0.79 ns, so
the hand figure is 25% long. The cap's 3.26 ns at the outputs adds the
request's rise, the cap inverter's slow transition on the ramp and the gates
after it. The delay moves' cap is not compared by hand: its long source's
channel shares charge with the node when the switch closes, so its ramp does
not start from VDD.

Keeper and lock counter
-----------------------

``control`` runs the extracted divider and control at tt over the stretch (its
20 CLK edges at 50 MHz, which the stretch counts whatever their period) and 33
comparisons at 10 MHz: a pair move under NSLOW that opens the keeper, a pair
move under PSLOW with KP low that leaves it open and one with KP high that
closes it, FLAG at comparison 9, sixteen comparisons in band, three out of
band, one in band, four out of band with a short move at KP low and one at KP
high, and a long move that opens the keeper again.

============================================================  =====
Figure at tt                                                  Value
============================================================  =====
comparisons whose moves differ from the rule table            0
comparisons after which LOCK differs from the counter rule     0
comparisons in band in a row before LOCK rose                 16
comparisons out of band in a row before LOCK fell             4
comparisons after which the keeper differs from its rule      0
counter at 20 before RN rose and clear after it               1
============================================================  =====

FLAG at comparison 9 restarts the count, so LOCK rises after the sixteen
comparisons after it and not after the eight before.

Band latch
----------

The band latch (``bandbit``, 11 transistors) is written through two pfets in
series for a comparison in band and two nfets in series for one out of band,
while CK (LAUNCH inverted) is high, and held by an inverter whose paths to VDD
and VSS pass through a pfet on CK and an nfet on CK's complement, so that
neither path is on while the latch is written. RNN clears it through an nfet
of W 0.84 um, against the hold's two pfets of W 0.42 um in series.

``band_latch`` writes the extracted cell with CK high for 30 ns, a CLK low
time of 30% of its period, holds each state through a period while A changes,
and clears it with CK low. Q and QN each drive an inverter. Its row
``band_latch_cold`` runs at sf and ss at -40 C with VDD at 1.14 V and 1.26 V,
where slow pfets make the write of a one slowest.

========================================================  ======  ======  ======  ======
Figure at -40 C                                           sf      sf      ss      ss
                                                          1.14 V  1.26 V  1.14 V  1.26 V
========================================================  ======  ======  ======  ======
write of a one, CK's rise to Q at half of VDD (ns)        1.96    0.85    1.39    0.72
write of a zero, CK's rise to Q at half of VDD (ns)       0.14    0.11    0.24    0.17
levels of Q and QN not within 10% of their rail, of 24    0       0       0       0
========================================================  ======  ======  ======  ======

The same bench run by ``signoff sim signoff/bbgen.toml band_latch --corner
tt,sf,fs,ss,ff`` at -40 C reads no wrong level at any of the five processes,
nor at 125 C with ``--corner ff_hot,ss_cold --at temp=125`` (ff and ss
devices, both supplies).

Not yet shown
-------------

The level shifters, pumps, bias and clamps that the control drives and reads
are not built, so no bench runs the control in the loop. The bias current is a
source. In CI the control benches run at 27 C only, and of the control's parts
only the band latch runs at -40 C. Run by hand at sf, -40 C and 1.26 V
(``signoff sim signoff/bbgen.toml control --corner sf --at temp=-40 --at
vdd=1.26``), the ``control`` bench sets LOCK after 16 comparisons in band and
makes every pair move, but a short error of 2.5 ns reads in band there, so
that move is not made and LOCK is still high at the last comparison, where the
counter rule has it low. The caps there run 5.09 ns (delay) and 4.80 ns
(pair), beyond the 4.4 ns of DR-17. The control bench does not run at sf and
fs at 27 C, the corners of the loop's pair moves.
