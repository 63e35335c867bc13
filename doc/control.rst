Pump control
============

The pump control applies the loop model's rule table (*hilowell architecture*,
section Operation, and ``doc/loop.rst``) to the pulses of the PFD and the
threshold comparator, and drives the four pump switches, the pair-move current
select, the P-well keeper and LOCK. It is the cell ``control`` (254
transistors), built in one row of the project's logic cells, and its rule table
is also drawn alone as the cell ``rules`` (106 transistors) for the operating
point bench. Both are clean in DRC, LVS and extraction in ``signoff run
signoff/bbgen.toml``. Every figure on this page comes from the control benches
in that run (``control_rules``, ``control_pulses`` and ``control``) on the
extracted netlists at a 0.5 ns maximum step, except where another run is named.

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
holds it through the next period. Since the control stores no sensor pulse,
the pair move is made on the comparator's live PULSE of the next period
(PAIR), gated by the band state of the comparison before and steered by the
state that the comparator holds. The loop model follows this timing
(``doc/loop.rst``).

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
delay move cut by the cap, longest output (ns)         3.97   4.34   3.67
pair move cut by the cap, longest output (ns)          3.17   3.95   2.79
delay move less an error of 2.5 ns, largest (ns)       0.53   0.87   0.32
pair move less a sensor pulse of 2 ns, largest (ns)    0.19   0.43   0.10
error of +1.5 ns                                       moves  holds  moves
error of -1.5 ns                                       holds  holds  moves
errors of 2.5 ns and more, and of 0.5 ns               right  right  right
sensor pulse of 2 ns                                   moves  lost   moves
sensor pulse of 1 ns                                   moves  lost   moves
=====================================================  =====  =====  =====

The caps stay within the 4.4 ns that keeps a step at the delay-move currents
within 17 mV (DR-17), at all three corners. They are shorter than the loop
model's 4.0 ns at tt and ff, which keeps the steps smaller and slows only the
largest corrections.

The band is wider than the model's 1 ns and not alike each way: the error
pulse is stretched by about 0.9 ns in the gates and the wiring of the long row
before it reaches the band's delay, so an error of 1.5 ns reads in band on the
short side at tt and on both sides at ss. The P-well switches' pulses run 0.3
to 0.4 ns longer than the N-well ones. At ss a sensor pulse of 2 ns reaches
PAIR as 1.6 ns and moves neither well. These are listed as
``hilowell:miss:control_band``, ``hilowell:miss:control_short_pair`` and
``hilowell:miss:control_move_width``, and the stretch rows
``control_band_tt_ss`` and ``control_moves_ss`` print them.

The cap by hand: at tt the delay cap's source sinks 3.92 uA with IB at 0.5 uA
(an operating point of the extracted ``pulsecap_ib`` with its node at 0.8 V),
its inverter trips at 0.624 V (a DC sweep of the same cell), and the node
carries 10.6 fF of extracted wiring, a 2.6 fF MIM unit and about 3 fF of
device capacitance, about 16 fF in all. The ramp from VDD to the trip then
takes 16 fF x 0.576 V / 3.92 uA = 2.35 ns. The extracted control on the pulse
bench's plan at tt, run by hand with the node and the cap's output saved,
ramped in 1.62 ns at 0.33 V/ns, and the cap's output rose 3.39 ns after the
request, which adds the slow inverter on the ramp and the gates after it. The
hand figure is 45% above the simulated ramp; the coupling of the node to its
switching neighbours, which the hand figure counts as load, speeds the ramp.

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

Not yet shown
-------------

The level shifters, pumps, bias and clamps that the control drives and reads
are not built, so no bench runs the control in the loop. The bias current is
a source. The control bench does not run at sf and fs, the corners of the
loop's pair moves, nor at the cold and hot crossings.
