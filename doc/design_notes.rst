Design notes
============

Each note is a design failure met while building sevmir, with its cause and
its fix. Figures come from the schematic, run with ``signoff sim`` at the
corner named, unless a note says otherwise.

Operating point fails at every ss corner
----------------------------------------

The first start-up had a pull-down stack of nfet_01v8 at W = 0.42 um and
L = 20 um. At the ss corners every bench stopped with "timestep too small" at
the first operating point, with NaN on every node. A lone device of that
size, biased at zero, gives NaN in the ss models. At W = 0.5 um it does not,
so the stack uses 0.5 um devices.

Start-up pull-down far stronger than planned
--------------------------------------------

Four devices of 0.5/20 in series, gate on VDD, sink 1.6 uA at ff, -40 C and
1.98 V, where the plan allowed 0.5 uA against a 5 uA sense copy. We use eight
in series (0.81 uA at ff, -40 C, 1.98 V, 0.27 uA at ff, 125 C, 1.62 V, from a
plain ngspice operating point of the stack with its drain at 1 V) and a sense
copy of a quarter core unit, about 10 uA at tt and 6.7 uA at the cold
corners. The sense copy still outweighs the pull-down by more than eight.

First core current 30 uA at tt
------------------------------

The first cut (M1 16/2, R of four 5.73 x 10 um segments) ran at 30.5 uA at
tt against 38 to 42 uA. The body effect on M2, whose source sits at IR,
lowers the current more than the square law says. The segment length and the
unit width were then set from simulation, as the plan expected.

Line regulation over 2%
-----------------------

The core current moved 3.1% from 1.62 to 1.98 V at tt with K = 4 and
L = 2 um. VBP is M3's diode voltage below VDD, so it follows VDD, and with it
M2's drain. M1 and M2 are matched, so only M2 moves. The attempts, each run
with the line bench:

1. L = 4 um on M1 and M2, as the plan allows: 2.0% at tt, 2.47% at ss_cold
   and ff_cold.
2. PMOS cascodes at L = 1 um and a smaller triode device in the VCP stack,
   to give M3 and M4 more VSD: 1.87% at tt. The currents of M3 and M4 agreed
   to 0.01% at both supplies, so the mirror was not the cause.
3. L = 8 um on M1 and M2 with K = 4: 1.6% at tt, because the output
   conductance of a sky130 nfet_01v8 at 10 uA falls slowly with L
   (3.5%, 2.0% and 1.5% for a 0.35 V step at L = 2, 4 and 8 um).
4. K = 8 at L = 4 um, which halves the core current's sensitivity to M2:
   1.34% at tt and 1.79% at ss_cold, the worst corner, after the resistor
   was lengthened to bring the core back to 40 uA. This met the 2% row and
was kept.

A cascode on M2 fixes the cause, but its gate must sit one IR above VCN and
come up with the core. Two more attempts were made on the schematic before
the core was drawn, aimed at the 0.5% stretch row:

5. A self-cascode in every unit of M1 and M2, a 27.4/0.5 um device on top
   of each 27.4/4 um unit with the gates shared, so that no new bias is
   needed: 1.40% at tt and 1.90% at ss_cold, worse than before. The short top
   device has a large DIBL, so its VGS still follows its drain, and the core
   rose to 51 uA at tt.
6. A real cascode of 27.4/1 um on each M2 unit with its gate on a new net
   VCM. An ideal VCM of V(vr) + 0.75 V gave 0.10% to 0.21% over the five
   corners, and a sweep of the offset showed the window at ss_cold: the core
   fell to 18 uA at V(vr) + 0.65 V and held from V(vr) + 0.85 V up. VCM is
   now made by a fourth bias generator branch, a quarter-unit PMOS copy into
   a diode of two cascode units over a small triode device and four
   res_high_po_1p41 segments (four times R at a quarter of the current), so
   it tracks V(vr). This is the design: 0.074% at tt, 0.109% at ss_cold,
   0.060% at ff_hot, 0.062% at ss_hot and 0.125% at ff_cold (line bench,
   ``signoff sim`` at each corner), with every other row of the five corners
   and the mismatch rows still met.

False supply current while powered down
---------------------------------------

With PD asserted, the pdrelease bench read 4.7 uA of supply current at
ss_cold and 1 uA out of ISRC3X at tt. The values changed sign at every time
step, the trapezoidal rule ringing on a node that PD had clamped. Every
transient bench now runs with Gear integration, and the leakage reads
below 0.4 uA at every corner.

Core dead after the M2 cascode was added
----------------------------------------

VCM is made from a copy of the core current, and M2 cannot pull VBP down
while its cascode gate is low. With the first VCM branch the core stayed at
zero after a 10 us ramp, after a 1 ms ramp and after a PD release at tt and
ss_cold (the powerup bench printed 70 us and 1,060 us, the run lengths, and
pdrelease 130 us). A pull-up of two 0.5/20 um pfets in series, on while PD is
low, now lifts VCM with a fraction of a microamp. The start-up figures are
1.2 us at tt and 2.2 us at ss_cold after a 10 us ramp, and 2.4 us and 4.4 us
after the release.

Ratio error of -2% once the core was fingered
---------------------------------------------

With M3 and M4 written as eight 50 um fingers (``nf=8``) and the bank and
bias generator still single 400 um and 100 um devices, every output read
-1.6% at tt and -2.1% at ss_cold against the core current in the function
bench. The kit's narrow-width term makes a 50 um finger carry about 2% more
than a wide device at the same VSG. Every PMOS on VBP or VCP now uses the
50 um finger (``nf=8`` for a unit, ``nf=2`` for a quarter unit, and the
bias generator's triode device became one 50/5 um finger for its 10/1
ratio), and the error is back to -0.03% at tt and -0.11% at ss_cold.

Before the bank was rewritten, ``make fingers`` compared the mismatch of one
``nf=8`` instance with eight repeated 50 um fingers and one 400 um device
over 200 seeds (tt, -40 C, 1.62 V, VSG 1.14 V). The standard deviations were
0.318 uA on 50.4 uA for ``nf=8``, 0.322 uA for the repeated fingers and
0.284 uA on 49.2 uA for the wide device, so ``nf=`` keeps the mismatch of
separate fingers and the bank units use it.

Model fit with a negative output conductance
--------------------------------------------

The first model fit solved every output's ratio, knee and conductance
together over the whole sweep from 0 V. The knee region, where the current
falls by a third within 0.1 V, outweighed the flat part, and every output came
out with a negative conductance (-0.13 uS for ISNK1X at tt). The fit now
solves the ratio and the conductance from the points at or above the 0.45 V
compliance edge and the knee from all points, and repeats the two steps.
ISNK1X then agrees with the transistors within 0.106 to 0.125% at the five
corners (model bench, extracted core).

Start-up fault hidden by the overshoot figure
---------------------------------------------

When the powerup bench first printed each output's peak over its final
current, a dead macro made that figure raise an error, so the bench gave no
value at all and the planted ``pullin_gate_grounded`` fault was not caught
(``signoff run``, faults check). A dead output now prints no peak, and the
settling time still reports the run length and fails the row.
