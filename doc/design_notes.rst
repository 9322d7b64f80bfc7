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

#. L = 4 um on M1 and M2, as the plan allows: 2.0% at tt, 2.47% at ss_cold
   and ff_cold.
#. PMOS cascodes at L = 1 um and a smaller triode device in the VCP stack,
   to give M3 and M4 more VSD: 1.87% at tt. The currents of M3 and M4 agreed
   to 0.01% at both supplies, so the mirror was not the cause.
#. L = 8 um on M1 and M2 with K = 4: 1.6% at tt, because the output
   conductance of a sky130 nfet_01v8 at 10 uA falls slowly with L
   (3.5%, 2.0% and 1.5% for a 0.35 V step at L = 2, 4 and 8 um).
#. K = 8 at L = 4 um, which halves the core current's sensitivity to M2:
   1.34% at tt and 1.79% at ss_cold, the worst corner, after the resistor
   was lengthened to bring the core back to 40 uA. This is the design.

A cascode on M2 would fix the cause, but its gate must sit one IR above VCN
and come up with the core during start-up, which needs a fourth bias branch.
The stretch row (0.5%) stays unmet until that is built.

False supply current while powered down
---------------------------------------

With PD asserted, the pdrelease bench read 4.7 uA of supply current at
ss_cold and 1 uA out of ISRC3X at tt. The values changed sign at every time
step, the trapezoidal rule ringing on a node that PD had clamped. Every
transient bench now runs with Gear integration, and the leakage reads
below 0.4 uA at every corner.
