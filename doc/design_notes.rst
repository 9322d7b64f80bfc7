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

Outputs at ten times their current after the start-up kick
----------------------------------------------------------

After a PD release at ff_cold every output peaked at 10.7 times its final
current, and the supply current at 1.8 mA. The 2/0.5 um pull-in held VBN at
0.83 V (final 0.72 V) while VCM crawled up on its 0.2 uA pull-up, and VCP
stayed at VDD until M2 had pulled VBP down on its own. When VCP finally fell,
every PMOS on VBP opened at once with VBP 0.1 V below its final level. The
figures before any change, with the extracted core (``signoff sim`` of the
powerup and pdrelease benches at each corner):

============  =====  =======  ======  ======  =======
peak ratio    tt     ss_cold  ff_hot  ss_hot  ff_cold
============  =====  =======  ======  ======  =======
10 us ramp    5.17   4.57     2.57    3.03    9.25
PD release    5.30   4.68     2.76    4.16    10.72
============  =====  =======  ======  ======  =======

Three attempts were made on the schematic, each run at the five corners:

1. The RC filters of the bank's gates (next note) alone. Every output then
   peaked at 1.00 times its final current at every corner, because a burst of
   0.1 us cannot pass a filter of 1.5 to 4 us. The core itself still peaked at
   1.7 to 3.5 times after the release, and the supply current at up to
   0.96 mA (ss_hot). Decoupling capacitors of 10 pF on VBN and VBP in the core
   brought the core's peak at ff_cold from 3.4 to 2.6 and did nothing for the
   rejection, so they were not kept.
2. A pull-in of 0.5/20 um, which gives a fraction of a microamp. The core's
   peak fell to 1.03 to 1.33 and the supply current no longer overshot, but
   the core now waited for VBP to fall on M2's small current, and took 8.3 us
   after the release at ss_cold.
3. The kick also pulls VCP down and VCM up, through two more 0.5/20 um
   devices. The cascodes and M2 then open with the first microamps and the
   loop grows from there. This is the design. The core's peak is 1.00 to
   1.003 at every corner after both events, and it settles within 6.2 us of
   the release and 4.9 us of the 1.62 V crossing (ss_cold, schematic).

Holding VCM near its working level through PD was considered first. VCM's
diode stack conducts whenever VCM is held there, so the power-down current
would have carried it, and the kick at the release reaches the same end.

The kick column made ``sevmir_startup`` 6,005 um2 (signoff's area), from
3,862 um2.

Supply rejection lost above 20 kHz
----------------------------------

With the extracted core, the worse of ISNK1X and ISRC3X moved 0.26 to
0.43 %/V at DC, 11 to 27 %/V at 1 MHz and 40 to 82 %/V at 10 MHz over the
five corners, the most at ss_cold (psrr bench, ``signoff sim`` at each
corner). VBN and VBB are VSS-referenced diode nodes that the PMOS
cascodes' drains couple to VDD, and every output gate sat directly on them.
The attempts, on the schematic:

1. Filters of 100 kOhm (res_high_po_0p35) into 10 pF MOS capacitors on the
   bank's gates, VBP's capacitor to VDD and VBB's to VSS, with 5 pF on VCN
   and 10 pF on VBN and VBP in the core. The sinks came to 0.8 to 2.7 %/V at
   1 MHz and 0.9 to 2.8 %/V at 10 MHz, but ISRC3X only to 3.2 to 9.2 and 19
   to 52 %/V. With ideal gate voltages that followed VDD exactly, ISRC3X still
   moved 45 %/V at 10 MHz at ss_cold. Its three 400/1 um cascodes put about
   0.5 pF of drain junction, overlap and intrinsic capacitance from the
   output to VDD and to VCP.
2. ISRC3X cascodes of 50/0.5 um with their own gate VCP3 from a fifth bias
   branch. 10 MHz came to 20 %/V at ss_cold, and the DC figure rose to
   1.19 %/V, because the branch's 10 uA moves with VDD and the small
   cascode's VSG follows it more than the core's does.
3. Every PMOS cascode on VCP at 50/0.5 um per unit, so that one VCP serves
   all. ISRC3X came to 7.5 to 21 %/V at 10 MHz, but the DC figure reached
   1.67 %/V at ss_cold and the line figure 0.26%, from the DIBL of M4c, whose
   drain is VBN. At ff_hot every output read -5.4%, which is the next note.
4. The design: only the ISRC3X cascodes are 50/0.5 um, on the common VCP
   through a filter of their own, and the bias generator's triode device is
   50/14 um rather than 50/5 um, so that every mirror unit has 0.19 V of VSD
   at ss_cold and ISRC3X's units, behind cascodes whose VSG is 37 mV larger,
   still have 0.16 V. ISRC3X's gate filter is 200 kOhm into 10 pF, its cascode
   gate filter 200 kOhm into 5 pF, the sinks' 100 kOhm into 10 pF and their
   cascode gate filter 200 kOhm into 5 pF, and the bank's reference unit
   stays on the unfiltered VBP so that the sinks see one filter only. The
   core's capacitors were dropped. Worst over the corners on the schematic:
   0.60 %/V at DC, 2.87 %/V at 1 MHz and 7.22 %/V at 10 MHz, all at
   ss_cold on ISRC3X. With the start-up and core extracted (the CI run) the
   figures are 0.60, 3.13 and 7.14 %/V. The 1 MHz figure is the one row
   that moved by more than a tenth of its margin between the two views. The
   runs differ only in the extracted capacitance of the two drawn cells, and
   at 1 MHz the outputs carry the core's own current ripple through the
   filters, so that capacitance moves it. Which capacitance does so was not
   traced.

The small cascodes leave ISRC3X 0.4 to 0.7% low at every corner (function
bench), because its units sit at 37 mV less VSD than M3.

The triode device was 50/10 um at first. The crossings then found ISRC3X
moving 1.016 %/V of VDD at DC at sf, -40 C, 1.62 V with low resistors, where
the row allows 1 %/V. The VCP branch's 10 uA moves with VDD, the triode
device's VSD moves with it, and ISRC3X's units, at 0.13 V of VSD against
M3's 0.17 V, have the higher output conductance, so they follow more than M3
does. At 50/14 um the crossing reads 0.77 %/V and ss_cold 0.60 %/V, and
ISRC3X still complies to VDD - 0.45 V at ss_hot (ratio bench, -0.58%).
Longer sink devices in the VCP and vlo branches gained 0.02 %/V, and a
cascode of 60/0.6 to 80/0.8 um lost ground, so neither was kept. The four filters
hold 4,200 um2 of MOS gate and 700 um of 0.35 um poly resistor. The stretch
rows (0.6 %/V at 1 MHz, 6 %/V at 10 MHz) are not met at ss_cold. Between
100 kHz and 3 MHz the figure is the core's own current passed by the filters,
and a lower corner would slow the outputs' start further.

Filtered gate pulled off by a power-down clamp
----------------------------------------------

In attempt 3 above the filtered gate nodes had clamps of their own, a 2/0.15
um pfet on ISRC3X's gate and a 1/0.15 um nfet on the sinks'. At ff, 125 C and
1.62 V every output read 5.4% low in the function bench. The off clamps leak
tens of nanoamps when hot, and through 100 kOhm that moves the gate by a few
millivolts. The filtered nodes now have no clamp, and power-down reaches them
through their resistors from the clamped VBP and VBB.

Trapezoidal integration
-----------------------

The function bench was run once at tt with ngspice's default trapezoidal rule
in place of Gear (a copy of the deck without ``.options method=gear``, through
``signoff sim`` with the extracted start-up and core). On the macro before the
gate filters, ISNKH read 1.84% high, ISNK1X 1.64% high and the supply current
155.05 uA against 161.03 uA with Gear. With the filters every output agrees
with Gear within 0.001% and the supply current reads 161.14 uA against
160.70 uA. Since the outputs now agree, no ringing node was searched for and
no capacitor was added. The benches keep Gear.

M2 cascode headroom at low resistors
------------------------------------

At ss, -40 C and 1.62 V with low resistors (the crossing ss_cold_lo_rlow),
M2's cascode has 0.130 V of VDS against a saturation voltage of 0.049 V, and
M2 itself 0.240 V against 0.068 V. With high resistors (ss_cold) the cascode
has 0.200 V against 0.044 V. These are the devices' own figures from a
function bench run on the schematic after the start-up and filter changes,
which left the core unchanged.

Resistor implant missing from the top cell's GDS
------------------------------------------------

The first top cell failed both DRC decks (rpm.1a, minimum rpm width, at the
core's resistor bars) and LVS (six res_generic_po in the layout against the
schematic's res_high_po). The layout script wrote the four leaves and then the
top cell in one Magic session, and the top cell's copy of every generated
resistor came out without its rpm implant (GDS 86/20), which Magic had put
into the same cells in the leaves' files. Written first, the top cell kept the
implant and the leaves lost it, so Magic puts it only into the first file that
holds a generated resistor. ``make layout`` now runs the script twice, once
for the leaves and once for the top cell (``SEVMIR_WRITE``), and each file
holds its resistors' implant. Every leaf and the macro pass DRC and LVS.

Core node renamed in the extracted macro
----------------------------------------

With the whole macro extracted, signoff renames the core's ``vr`` in the
saved vectors to ``v(xdut.xcore_vr)``, and the first ``macro`` run stopped in
its post script at the missing ``v(xdut.xcore.vr)``. The function and edges
post scripts now take whichever of the two names the raw file holds.

Supply rejection lost in the drawn bank
---------------------------------------

With the bank drawn and extracted, ``psrr_1mhz`` and ``psrr_10mhz`` failed
at ss_cold: 5.45 and 10.69 %/V on ISRC3X (4.88 %/V on ISNK1X at 1 MHz),
against 3.13 and 7.44 %/V with the same bench and every other leaf extracted
but the bank as its schematic. The drawn wiring couples nodes that do not
follow the filtered gates into them, past their resistors. Taking single
coupling capacitors out of the extracted netlist, one set at a time, gave
their share: the PMOS filters' resistor bodies and their 220 um lines down
the cell's left edge sat over the substrate and the sinks' filter capacitor
(about 12 fF from vbpf and vcpf to VSS, 0.6 %/V), the same lines crossed over
vbbf's capacitor (11 fF of VDD-like nets on vbbf, 1.7 %/V on ISNK1X), and
ISRC3X's output line ran the row's full width over VDD dummies (25 fF to VDD,
1.9 %/V at 10 MHz). Each attempt below was run with the psrr bench at
ss_cold on the extracted leaves (``signoff sim``), ISRC3X's figure first.

1. The cascode gate filter's capacitor moved under the PMOS lines and vbbf's
   away from them, the three ISRC3X cascodes moved to the end of their row
   next to the output's pad, so its line is 16 um long. ISNK1X came to 3.69 %/V at
   1 MHz, ISRC3X stayed at 5.45 %/V, and 10 MHz came to 9.43 %/V.
2. The cascode row's 21 inner dummy places became 50/1 um MOS capacitors on
   vbpf (9 pF), and the top cell's VDD plate was cut back from the cascode
   rows to the mirror rows, off ISRC3X's line. The rejection came to 4.43
   and 9.08 %/V, but vbpf's larger
   time constant left ISRC3X 0.34% short 30 us after the ramp at tt, -40 C
   and 1.62 V (bank bench, -0.90% against -0.56%).
3. The same capacitors on vcpf instead gave 4.84 and 8.74 %/V, and ISRC3X's
   settling came back.
4. The PMOS filters' resistors became ten upright 40 um segments in an n-well
   at the left edge beside their capacitors, so that their bodies and the
   lines to the PMOS rows lie over n-well tied to VDD, and the cascode gate
   filter's capacitor became twelve 8/7.3 um fingers in a row under the
   other capacitors. The rejection came to 3.75 and 8.44 %/V (ISNK1X 3.39 %/V
   at 1 MHz), and the bank grew from 25,497 to 26,003 um2.
5. NMOS capacitors to VSS on pr (six 4/2.5 um fingers) and on ps1 to ps3
   (three 1/1 um fingers each) draw out the current that VDD pushes through
   the cascodes' drain junctions and overlap. They stand in a row under the
   clamp's tap strip, and their lines climb to the cascode row over the VSS
   dummy column at the right edge. The rejection came to 3.70 and 2.40 %/V
   (ISNK1X 2.55 %/V at 1 MHz). Routed between the sink columns, the same
   lines put 2 to 3 fF each on vbbf and ISNK1X rose to 4.00 %/V instead.
6. The upper VSS bus was cut back to start right of the capacitor well, and
   a VDD plate of metal1 was laid over the capacitors' gates under the VCN
   stub. The rejection came to 2.76 and 1.69 %/V (ISNK1X 2.54 %/V at
   1 MHz), and the bank's outline did not change.

The capacitors' finger counts were set on the extracted bank at all five
corners. We judged pr's by the bank's own share, read with the bank's gate
inputs held on VDD (VBP and VCP) and on their DC level (VCN), because the
core's share on VBN is left to the core. Six fingers bring that share of
ISNK1X to 0.07 %/V or less at every corner (five leave 0.18 %/V at ss_cold).
For ps1 to ps3, two or four fingers raise the worst 10 MHz figure to about
3 %/V, at ss_cold and ff_cold respectively. The ISRC3X term still left at
1 MHz (1.32 %/V of the bank's own share at ss_cold) comes mostly from the
2.8 fF still between vbpf and VSS, about two thirds of it along the mirror
row's gate line.

VDD drop between mirror sources
-------------------------------

Capacitance-only extraction shows no drop on VDD, so it is worked out here
from the drawn straps. Every PMOS mirror row has its sources on a 1 um
metal2 bus, with a metal3 rail over it joined by a continuous row of via2.
The top cell covers every rail with rows of via3 and via4 from a metal5
plate, 225 x 54.4 um over the mirror rows (x = -45 to 180 um, y = 140 to
194.4 um), and the start-up's sense copy reaches the plate by a 3.2 um
metal5 leg 151.5 um long. The sheet resistances are those of the kit's
Magic tech file (metal5 0.029, metal3 0.047, metal2 0.125 Ohm per square;
via2 and via3 3.41 Ohm, via4 0.38 Ohm a cut).

At full load the largest core current, 67.3 uA at ss_hot, gives 8.4 uA in
every 50 um mirror finger and 488 uA in all: 135 uA in M3 and M4, 67 uA in
the bias generator's copies, 269 uA in the bank's reference and ISRC3X units,
and 17 uA in the sense copy. The plate is 0.12 Ohm from end to end. Spreading
each row's current over its fingers, the plate drops at most 13 uV between
mirror sources with VDD fed at the pin (x = 35 um on the top edge), and 30 uV
fed at either end of the top edge. The via rows carry 2 to 3 uA per um of
rail at about 2.7 Ohm um, 5 to 7 uV, and the sense copy's leg adds 23 uV.
The worst pair is the sense copy against the bank's far end with VDD fed at
the bank's end, 48 uV, against 0.1 mV. Each finger's own via1 carries the same
8.4 uA in every unit, so it shifts all of them alike.

ISRC3X read before it had settled
---------------------------------

Once the bank had its gate filters, ISRC3X settled with a time constant of
about 2.7 us at ss_cold, and the benches still read it at the times chosen
before the filters. The function, outputs and edges decks read every output
at 40 us. At ss_cold and 1.5 V ISRC3X was still moving by 0.19% over the 2 us
before that reading, 0.005% before 50 us and 0.0001% before 60 us (function
bench, four extracted leaves, hand runs of the run folder). The ratio bench
began its sweeps at 30 us, and at ss_cold ISRC3X's compliance window opened
near 31.7 us, so ``ratio_3x`` read -0.93% where the settled output reads
-0.65%.

The decks now read at 60 us and the ratio bench sweeps from 50 us. The
function, outputs, edges and ratio benches and the model bench print
``drift_pct``, the largest change of any output over the 2 us before the
reading, and the ``settled`` rows hold the function bench's figure to 0.02%
at every corner, at the supply and temperature ends and at the mismatch
rows' seeds. With the later reading ``function_ratio`` moved from -0.66 to
-0.63% at ss_cold (``signoff sim --samples 0`` before and after).

Decks that cost more than their readings
----------------------------------------

``.tran 20n 40u`` caps the step at 20 ns when no maximum step is given, so
the function deck made about 2,000 points where the outputs sit still for most
of the run. With the four leaves extracted at ss_cold it took 3.0 s of ngspice
CPU time, and its post script another 0.6 to 0.9 s, most of it numpy's BLAS
starting a thread on each of the eight cores. That was multiplied by the
1,200 mismatch decks of every CI run.

Every deck now gives its maximum step (0.2 us where the start-up fires, 0.5 us
for the line and output resistance steps), and the post scripts run one BLAS
thread. The function deck takes 1.2 s and its post script 0.07 s (one deck at
ss_cold, idle machine), and its figures agree with 20 ns steps to four
decimals at the same 60 us reading at all five corners.

Filter resistors double the output noise
----------------------------------------

Each gate filter's resistor puts its own thermal noise on the output
device's gate below the filter's corner, where the capacitor does not yet
short it. At tt, on the four extracted leaves, the noise bench gave
131.6 pA/sqrt(Hz) at 10 kHz and
38.9 nA rms from 1 kHz to 1 MHz on ISRC3X, and 15.4 nA rms on ISNK1X. A copy
of the same run folder with the bank's res_high_po filter resistors made
noiseless (the kit's model copied with ``noisy=0``, a hand run of ngspice)
gave 65.5 pA/sqrt(Hz), 15.8 nA and 9.7 nA. The kit's res_high_po does make
thermal noise in ngspice: one 12.3 um segment of the core's resistor gave
exactly sqrt(4kTR) in ``.noise``.

Nothing was changed. A smaller resistor with a larger capacitor would keep
the filter's corner, and so the supply rejection, with less noise, at the
cost of area. The noise rows hold today's figures, so that a change that adds
noise is seen.

Trimmed variant: the CTAT term at ss, -40 C and 1.62 V
------------------------------------------------------

The trimmed variant adds to a copy of the core current a current that falls
with temperature, in the proportion that cancels the first-order term, and
trims the sum. At ss, -40 C and 1.62 V a PMOS diode takes 1.08 to 1.2 V and an
NMOS diode 0.62 to 0.69 V, so a gate-source voltage across a resistor behind a
follower and a mirror stacks about 1.8 V and never runs. A PMOS VSG across a
resistor from VDD leaves room: in the chosen cell xmc's VSG is 1.20 V there
(g at 0.42 V, the variant's function bench at ss_cold with the shared leaves
extracted and the compensation on its schematic), which leaves 0.42 V
for the core copy that sinks g, and the diode node VBPT sits at 0.47 V, the
VDS of the PTAT copy.

The first cut held rc's node with a local loop: xmc's drain against a core
copy, an NMOS inverting stage with a PMOS load, and an NMOS that sank g. It had
three high-impedance nodes and no compensation. Its transients took about a
minute of CPU time each instead of one second, and the loop's nodes ended at
random points between the rails at every corner (schematic, hand runs), which
is an oscillating loop. No AC analysis was run on it. The chosen cell has no
loop: xmc is a diode in parallel with rc, both fed by a half-unit core copy,
so rc carries VSG/rc and xmc the rest. A copy of xmc is taken off the PTAT
copy at the diode node, and the diode carries (a - 2) I(xmt) + 2 VSG/rc.

Trimmed variant: start-up budget at ss_cold and code 0
------------------------------------------------------

ISNK1X of the constant-gm macro takes 12.8 us to reach 90% after a PD release
at ss_cold, most of it in the bank's gate filters, so the compensation, the
DAC and the second bias generator had about 7 us between them against the
20 us row. The variant spends far less. After a PD release at ss_cold and
code 0 (pdrelease bench of the variant, hand run of its run folder with the
inner nodes saved, the shared leaves extracted and the new blocks on their
schematics), each node is within 10% of its final step at:

.. list-table::
   :header-rows: 1

   * - Node
     - Block
     - Time after release
   * - VBN and the core current (90%)
     - start-up and core
     - 3.8 and 3.9 us
   * - g, the CTAT cell
     - compensation
     - 3.9 us
   * - VBPT, the trimmed diode
     - compensation and DAC
     - 4.2 us
   * - VCN and VCP of the variant
     - second bias generator
     - 4.4 and 4.8 us
   * - ISNK1X (90%)
     - bank and its filters
     - 10.7 us

The compensation has no loop of its own and follows VBN, so the trimmed side
adds about 0.9 us to the core's start. The second bias generator's VCP branch
runs from an uncascoded copy on VBPT, as the constant-gm bias generator's does
from VBP, so VCP of the variant needs no kick of its own. No output peaks
above its final current at codes 0, 32 and 63 (peak ratio 1.00 at ss_cold).

Trim bits of narrow fingers
---------------------------

The first DAC drew each bit of 2/1 um PMOS fingers beside the diode's 50/1 um
fingers. At the same VSG a 2/1 finger carries 1.5 to 2.2 times the current of
2 um of a 50/1 finger from -40 to 125 C at tt (single-device operating
points), so the bits weighed about twice their design and their weight moved
with temperature. From those runs the LSB works out near 2.4% at code 0, over
the 1.5% allowed. The bits are now fingers of 4/2 um, which carry 0.96 to 1.00
times what 2 um of a 50/1 finger does over the same range, and the code from
the DAC's law, 1/(75 + code), was within a code of the best one at every
corner (trim bench).

Trim register in ngspice: a missing file that runs on
-----------------------------------------------------

The trim load bench runs the register's RTL in Icarus inside ngspice through
``d_cosim``. Given the compiled file without its ``.vvp`` extension, as
ngspice's own examples do, ngspice-45 here printed "Unable to open input file"
and a port-count mismatch as warnings, then ran on with every register output
at 0 and exited 0. The deck now names the file in full, and the bench's post
script checks that the code on the bridges at each reading is exactly the one
loaded, so a register that never ran fails. With the default output delay,
``d_cosim`` also scheduled the reset code before the first time step and
warned of an impossible delay, so its outputs carry a delay of 10 ns.

Trim register flow run at every corner at once
----------------------------------------------

The flow bench has no corners of its own, but signoff ran it once for each of
the five analog corners in parallel, and the five flows cleared ``build/flow``
under each other, so four of them failed. The script now takes a lock on
``build/flow/flow.lock``, so the runs take turns, and the flow's rows run at tt
only, with their reason, so the flow runs once in CI.

Supply rejection at the stretch rows: cancelling the cascode drains' injection
-------------------------------------------------------------------------------

At 1 MHz the outputs carried the core's own current ripple, which the two
cascode drains that cross between the core's NMOS and PMOS sides inject
through their junctions and overlaps (M2's cascodes on VBP, M4c on VBN), and
the self-bias loop gains. Decoupling cannot stop an injected current, so a
small capacitor that injects the opposite current was added in each place:
fingers of 2/3 um PMOS from vd2 to VDD in the core, in the free strip beside
its PMOS rows, and the bank's capacitors on pr and ps1 to ps3 (item 5 of the
note before). Each is drawn in fingers, so that its size was set on the
extracted leaves. Every attempt below was run with the psrr bench at the five
corners on the four extracted leaves (``signoff sim``), as tt, ss_cold,
ff_hot, ss_hot and ff_cold, the worst output at 1 MHz in %/V.

1. Before any capacitor: 2.71, 3.75, 2.52, 2.13, 3.17 (10 MHz 4.97 to 8.44).
2. The core's capacitor alone, with 14, 15 and 16 fingers: ISNK1X at ff_hot,
   the worst corner for the sinks, read 0.82, 0.73 and 0.87.
3. The bank's capacitors and the VDD plate alone (items 5 and 6): 1.91,
   2.76, 1.89, 1.50, 2.18, and 0.80 to 1.69 at 10 MHz.
4. Both, with 10 to 25 fingers in the core. With 10 the sinks read 0.08 to
   0.81 and ISRC3X 0.75 to 1.61. More fingers lower ISRC3X and raise the sinks,
   and the corners cross at different sizes: the worst output read 1.61,
   1.38, 1.27, 1.22, 1.44, 2.58 and 3.74 with 10, 12, 13, 14, 15, 20 and 25
   fingers. Fourteen were kept: 0.78, 1.15, 1.10, 0.52, 1.22, worst at
   ff_cold on the sinks and at ss_cold on ISRC3X, and 0.71 to 1.89 at 10 MHz.

The 10 MHz stretch row of 6 %/V is now met at every corner. The 1 MHz stretch
row of 0.6 %/V is not, after these three attempts. What remains on ISRC3X at
ss_cold is its own DC term (0.60 %/V, since VCP does not track VDD) and the
2.8 fF still between vbpf and VSS, and the sinks' residue changes sign
between the corners, so one capacitor size cannot null them all. Making VCP
track VDD, or giving ISRC3X's units more VSD, is the next step, and it changes
the drawn bias generator.

Supply rejection at 1 MHz: guards on the filtered PMOS gates, and the sizes again
---------------------------------------------------------------------------------

Two more attempts followed, each run with the psrr bench at the five corners
on the four extracted leaves (``signoff sim``), the worst output at 1 MHz in
%/V as tt, ss_cold, ff_hot, ss_hot, ff_cold. The sizes were first searched on
copies of the extracted netlists, one capacitor finger added or removed at a
time, and then drawn.

5. Guards on vbpf and vcpf. Magic gave vbpf 2.77 fF and vcpf 6.9 fF to VSS,
   and vcpf 3.05 fF to VBB. Taking them out of a copy of the netlist moved
   ISRC3X at ss_cold from 1.13 to 0.63 %/V, 0.45 of it from vbpf alone: the
   units run at a gm/I of 21.5 /V there, so vbpf lagging VDD by 0.2 mV per
   volt moves ISRC3X by 0.45 %/V. Magic sends part of a line's fringe field
   to the substrate even over an n-well, and only a neighbour on the same
   layer takes it: a 100 um metal3 line over n-well in a test cell had
   2.46 fF to the substrate alone, over a metal1 or metal2 plate too, and
   0.015 fF between two metal3 guards. VDD guards now run beside vbpf's riser
   where it had no neighbour, under vbpf's gate line in the mirror row, on
   vcpf's open side, over its line to the capacitors and under its gate line
   in the cascode row. vbpf keeps 0.52 fF to VSS and vcpf 2.15 fF. vcpf's
   2.88 fF to VBB lies under the cascode row's VBB bus, which crosses its
   capacitor fingers; out of the netlist it moved ISRC3X by 0.01 %/V, so it
   stayed. With the capacitors of attempt 4: 0.78, 0.76, 0.84, 0.52, 1.22,
   and 0.47 to 1.69 at 10 MHz. ISRC3X read 0.24, 0.76, 0.84, 0.20, 0.13.
6. The sizes again, on the guarded bank. With the bank's three gate inputs
   fed through 1 H and held to their rails by 1 uF, so that only the bank's
   own ripple is left, the sinks read 0.01 to 0.08 %/V: pr's capacitor nulls
   the bank's share, and the rest of the sinks' figure is the core's ripple.
   Its null lies below 10 core fingers at ff_cold and above 16 at ff_hot.
   ISRC3X alone reads 0.48 to 0.82, and the core's ripple adds to it at
   ff_hot and takes from it elsewhere. Over 10 to 19 core fingers and 0 to 9
   on pr, the least worst output was 0.75 with 16 and none on pr, 0.80 with
   15 and one, 0.86 with 14 and three. Drawn with 16 and none: 0.44, 0.53,
   0.72, 0.30, 0.76, worst on ISNK2X at ff_cold, and 0.76 to 1.55 at 10 MHz.
   ISRC3X reads 0.09, 0.53, 0.72, 0.06, 0.14.

The 1 MHz stretch row stays open after these attempts, at 0.76 %/V.

ISRC3X's own DC term does not reach 1 MHz. A trace at ss_cold on the
extracted leaves (AC from the psrr bench's operating point) found VDD - VCP
moving 29 mV per volt at DC, because the VCP branch's sink xmsk sits at
0.26 V with a gds/I of 24 %/V. The units' VSD moves with it, and at 0.157 V
their gds/I is 21 %/V against 14 %/V for M3 at 0.193 V, which is why ISRC3X
moves 0.59 %/V at DC against the sinks' 0.28. At 1 MHz the cascode gate
filter holds VDD - vcpf to 1.6 mV per volt (bank alone). What is left on
ISRC3X there, 0.79 + j0.21 %/V at ss_cold with the bank alone, is its units'
drain ripple: the cascodes' output conductance lets ps1 to ps3 move 9.3 mV
per volt, which moves the units through their own gds (0.20 %/V) and through
their gate-drain overlap onto vbpf (0.28 mV per volt, 0.60 %/V). On copies
of the netlist, more VSD for every PMOS unit (the triode device xmpt at
L = 16, 18 and 20 um in place of 14) took ISRC3X at DC at ss_cold to 0.54,
0.51 and 0.49 and at 1 MHz to 0.57, 0.53 and 0.50, but to 0.81, 0.83 and 0.85
at ff_hot in place of 0.79, and took compliance from every PMOS output.
ISRC3X's cascodes as two 50/1 um fingers each gave 0.57 and 0.68 at 1 MHz
at ss_cold and ff_hot but 0.69 at DC at ss_cold; two 50/0.5 um fingers gave
0.59 and 0.77. None of them was kept, and the bias generator did not change.

At the crossings with 1.62 V, the low resistor corner and a slow NMOS
(``make rejection``), the core runs 41 to 67 uA and M2's cascodes keep 14 mV
above their saturation voltage at sf_hot_lo_rlow (0.106 V of VDS against
0.092 V, operating point of the psrr bench), so the outputs move up to
0.69 %/V at DC and 1.5 to 1.9 %/V at 1 MHz there, whatever the capacitors.
At the five corners they keep 74 mV (ff_hot) to 0.54 V. Their drain is VBP,
which sits one PMOS VSG under VDD, so VCM would have to fall with VBP at
high current and low supply to keep them saturated, and it does not yet.

Trimmed variant: DC rejection of the compensation's core copies
---------------------------------------------------------------

The variant's notes below come from ``signoff sim`` of its benches with the
four shared leaves extracted and the compensation and second bias generator
on their schematics, unless they name a CI run.

The first cut of the variant's psrr bench, with the trim code on the clients'
supply, read the worst output moving 3.42 %/V of VDD at DC at ff_hot and code
32, 0.93 at tt and 1.41 at ss_cold, against the 1 %/V row. A copy of the compensation with 0 V probes on every branch
(AC from the bench's operating point) showed the cause. Both xmt's drain g
and xmp's drain VBPT sit one PMOS VSG below VDD, so they follow it. At
ff_hot and 1.62 V xmt had 0.57 V of VDS and its current moved 5.4 %/V, xmp
at 0.78 V moved 3.4 %/V, and the diode current, xmp's less twice xmc's,
moved -3.5 %/V. The two terms cancel only when both devices have the same
output conductance, which held at no corner.

1. NMOS cascodes on the constant-gm bias generator's VCN (VCNC), which
   nothing used in the variant, at the bank's sink cascode density (30/0.5
   um for 20 uA). VCNC sits at 0.81 V at ss_cold, so the cascodes left xmt
   0.12 V of VDS there and 0.25 V at ff_hot. xmt was in triode, its current
   still moved 2.3 %/V at ff_hot, and the worst output read 1.06 %/V at DC.
2. Cascodes four times as wide, 16/1 um for each finger of xmt and xmp.
   xmt keeps 0.16 V at ss_cold and 0.30 V at ff_hot, and the worst output
   reads 0.68 %/V at DC (ISRC3X at ss_cold and code 63), 0.33 to 0.68 over
   the corners and codes with the final compensation. This was kept.

Trimmed variant: code spread over mismatch
-----------------------------------------

The trim code spread by 2.9 codes (one sigma) over the 200 seeds of
``trim_mc``, and ff_cold trimmed at code 7, so a fast part with high
resistors had about a 2% chance of running out of codes. The largest term
was the subtraction's PMOS pair xmc and xmcc at 20/1 and 40/1 um, then xmt
and xmp. With four times their gate area at the same W/L (xmt six fingers
of 4.63/8 um and xmp fourteen, xmc and xmcc 40/2 and 80/2 um) the code's law
spread by 1.67 codes over 30 seeds at tt (trim bench, ``signoff sim`` with
``--samples 30``). The first-order term and the level were set again from
the trim bench at the five corners, with rc's segments and the finger width
as the two knobs. A linear fit to two of those runs gave the two terms'
temperature slopes, about +0.33 %/K for the PTAT copy and -0.15 %/K for
VSG/rc.

Trimmed variant: peak after a slow ramp
---------------------------------------

After a 1 ms ramp at ff_hot and code 63 ISNK1X peaked at 1.57 times its
final current with the cascodes and the 40/2 um xmc (1.45 before them).
With VDD at 1.13 V during the ramp the core already runs, but xmc's VSG is
0.2 V larger than the VBPT diode's, so g sat at 0.14 V and VBPT at 0.28 V.
xmt starved while xmp did not, xmc carried almost nothing, and nothing was
taken off xmp's current. xmc and xmcc are now sixteen and thirty-two 10/2 um
fingers, at low overdrive, so that xmc's VSG is within 0.08 V of the
diode's (0.91 and 0.84 V at ff_hot and 1.62 V) and g follows VBPT through
the ramp (0.24 and 0.32 V at 1.13 V). The peak is at most 1.05 (ff_hot,
code 63). At low overdrive VSG/rc falls faster with temperature
(about -0.21 %/K), so the PTAT weight went up to 15/6 with six fingers of
4.24/9 um for xmt, and rc to four 41.9 um segments. The code's law then
spread by 1.49 codes over 30 seeds at tt.

Trimmed variant: supply current at code 0
-----------------------------------------

With the weights of the first retune (xmp/xmt of 7/3 and xmt near 19 uA)
the supply current less the outputs read 261.6 uA at tt and code 0 against
the 260 uA row (function bench). The compensation drew 66 uA, because xmt
must carry more than twice VSG/rc to keep xmc running at ss_cold. A larger
xmp/xmt ratio gives the same PTAT term from less xmt current, so 12/5 and
then 15/6 brought xmt to about 16 uA and the supply current at code 0 to
250.1 uA, with xmc still at 4.4 uA at ss_cold.

Trimmed variant: rejection read with the trim code on a quiet supply
--------------------------------------------------------------------

The first variant psrr deck fed the trim code from the clients' supply, so
the DAC's NMOS switches had quiet gates while VBPT, their source, rode on
VDD. Their gate capacitance injected into VBPT, and the 1 MHz figure rose
with the code, to 2.05 %/V at ss_hot and code 63. The trim register runs on
the macro's VDD, so the psrr and noise decks now take the code from VDD,
and the same case reads 0.93 %/V. The ISRC3X load's PMOS pair, 2 x 100/0.5
um, also put its tail at 1.18 V at ss_cold and code 0, where ISRC3X carries
143 uA, which is above VDD - 0.45 V, so the operating point check refused it.
The psrr deck's pair is 150 um wide.

Trimmed variant: output resistance read before settling
-------------------------------------------------------

The variant's rout bench first stepped the client tail at 40 us, as the
macro's does. At ss_cold ISNK1X was still settling from power-up and moved
about 0.4 nA between 35 and 39 us, 1.5% of the 23 nA that the step causes,
so the bench read 7.57 MOhm where the settled value is 7.68. The step now
comes at 60 us and the readings are at 59 and 89 us.

Trimmed variant: rejection at 1 MHz
-----------------------------------

With the code on VDD the variant's outputs moved 0.49 to 1.36 %/V at 1 MHz
(psrr bench, five corners, codes 0, 32 and 63), against the stretch row's
0.6. At ff_hot and code 63 the diode current moved 3.2 %/V at 1 MHz, the
difference of xmp's 5.0 %/V, which follows the core's 5.5 mV per volt of
ripple on VBN and xmpc's drain junction, and xmcc's 6.4 %/V, which follows
g. The constant-gm macro at ff_hot reads 0.70 %/V on ISNK1X with 1.3 mV per
volt between VDD and VBP, where the variant had 2.0 mV per volt between VDD
and VBPT. Each attempt below was read as the worst output over the five
corners and three codes.

1. An RC filter of three 40 um res_high_po segments into xmt's and xmp's
   gates took VBN's ripple away: 0.75 to 1.59 %/V, because the two terms no
   longer cancelled.
2. The same filter with NMOS capacitors (2/2 um fingers) from g to VSS,
   which inject into g a current that follows VDD, 4 to 10 fingers, and
   with five segments: at best 0.98 %/V.
3. The NMOS capacitor alone, 3 to 8 fingers: at best 0.89 %/V with five.
   ss_cold and ff_cold wanted different sizes, because g sits at 0.49 V at
   ss_cold, below the NMOS threshold, where the capacitor is not inverted.
4. A PMOS capacitor from the variant's VCP to VDD in the second bias
   generator (25/4 and 50/4 um), since VCP lags VDD by 9% at 1 MHz at
   ss_cold against the macro's 6%: 0.89 went to 0.83 %/V only, and it was
   not kept.
5. A MiM capacitor (sky130_fd_pr__cap_mim_m3_1) from g to VSS, whose value
   does not move with g, from 6 to 12 um square: 0.97, 0.84, 0.76, 0.78 and
   0.90 %/V at 6, 7, 7.5, 8 and 8.5 um, and over 1 %/V from 10 um. 7.5 um
   was kept: 0.25 to 0.76 %/V, the worst at ss_cold and ff_hot at code 63.

The stretch row stays in the pending list at 0.76 %/V.
