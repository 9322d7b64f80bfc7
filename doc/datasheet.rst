sevmir datasheet
================

sevmir is a self-biased constant-gm bias macro for the 1.8 V devices of
SKY130. A beta-multiplier core sets about 40 uA with a res_high_po resistor,
and a cascoded mirror bank copies it into three NMOS sinks (40, 80 and 20 uA)
and one PMOS source (120 uA). It needs no reference, no clock and no trim, and
it runs from 1.62 to 1.98 V and from -40 to 125 C. We place one under every
amplifier, with each sink feeding a differential-pair tail and the source
feeding a PMOS-input stage. The cascode gate voltages VCN and VCP are exported
so that clients can cascode their own devices to match.

::

    PD ──►┌──────────┐ kick ──► VBN ┌──────────┐   VBP    ┌──────────┐ VCN, VCP ──► exported
          │ start-up │◄── sense ─── │   core   │────────►│ bias gen │───────┐
          └──────────┘   (VBP)      │M1:M2 1:8 │◄── VCM ─└──────────┘       ▼
                                    │ R, PMOS  │   VBP    ┌──────────┐ ISNK1X ISNK2X
                                    │ cascodes │────────►│   bank   │ ISNKH  ISRC3X
                                    └──────────┘         └──────────┘

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Nominal
     - Range
   * - VDD
     - supply
     - 1.8 V
     - 1.62 to 1.98 V
   * - VSS
     - ground
     - 0 V
     -
   * - PD
     - input
     - low runs, high powers down
     - CMOS levels of VDD
   * - ISNK1X
     - sink
     - 40 uA
     - 0.45 V to VDD
   * - ISNK2X
     - sink
     - 80 uA
     - 0.45 V to VDD
   * - ISNKH
     - sink
     - 20 uA
     - 0.45 V to VDD
   * - ISRC3X
     - source
     - 120 uA
     - 0 V to VDD - 0.45 V
   * - VCN
     - output
     - NMOS cascode gate, about 0.82 V at tt (function bench)
     - gate loads only
   * - VCP
     - output
     - PMOS cascode gate, about 1.34 V below VDD at tt (function bench)
     - gate loads only

The subcircuit is ``sevmir VDD VSS PD ISNK1X ISNK2X ISNKH ISRC3X VCN VCP``.
The macro is drawn, 225.0 x 241.2 um, and its pins are given under Layout
below. VCP biases a client cascode of the core's density, 400/1 um for
40 uA, and VCN one of the sinks' density, 30/0.5 um for 20 uA.

Electrical characteristics
--------------------------

Unless a figure in this datasheet names another run, it comes from the
``signoff run`` of each configuration in CI on 2026-12-26 (commit ffd1c6a),
on transistors with all four leaves extracted from their layout (capacitance
only) and the top cell's straps as the loads of ``benches/wires.spice``, and
the bench that printed it is named beside it. Figures of the model say so.

Every row of the specification is listed below with its limit, with the rows
of the drawn cells, whose benches run on the extracted leaves
(``signoff/sevmir_core.toml``, ``signoff/sevmir_blocks.toml``) and on the
whole macro extracted (``signoff/sevmir_macro.toml``). The model rows compare
the Verilog-A model with the transistors. The five corners are

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_hot
     - ff
     - 1.62 V
     - 125 C
     - low
   * - ss_hot
     - ss
     - 1.98 V
     - 125 C
     - low
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - high

and the core current row also runs each corner's process at both supply and
both temperature ends. The mismatch rows draw 200 seeds at 1.62 V and -40 C
on the tt, ss and ff processes of tt, ss_cold and ff_cold.

The function bench reads the outputs 60 us into its run, once ISRC3X, the
slowest output, has settled through its gate filters. Over the 2 us before
the reading no output moved by more than 0.00002% at any corner or supply and
temperature end, nor by more than 0.00011% at any mismatch seed at 1.62 or
1.5 V (``drift_pct``, the ``settled`` rows).

.. include:: characteristics.rst

Every short bench (function, powerup, pdrelease, ratio, rout, line and
psrr) was run earlier on the schematic at all 33 crossings of the
specification's ranges (``make crossings``), before the bias generator and
bank were drawn. Every crossing met every row but the stretch rows of the
supply rejection, as signoff judged them. That table is in
``doc/crossings.rst``, and it was not run again on this revision.

Typical curves
--------------

.. figure:: core_temperature.png

   ISNK1X at 0.9 V over temperature at 1.8 V. Lines are the compiled model with
   each corner's fitted parameters, points are the model bench's transistor
   runs (four extracted leaves) at the same corner.

The model is what it is for here, since a fine temperature sweep of every
corner on transistors would be too long for CI. The output rises by about
58% from -40 to 125 C at tt (31.9 to 50.4 uA, model bench transistor runs),
which is the constant-gm
behaviour explained below.

.. figure:: core_supply.png

   ISNK1X over supply at 27 C, as a change from its value at 1.8 V. Model
   (lines) and transistors (points), as above.

The fitted supply coefficient (kvdd of the model) is about 0.2%/V, so the
whole supply range moves the outputs by about 0.1%.

.. figure:: ratio_compliance.png

   Ratio error of each output against the core current over its output
   voltage, transistors with the four extracted leaves, read from the model
   bench's slow ramp of each output at tt and ss_cold. Below 0.45 V of drop
   ISRC3X's curve is not its static error: there the ramp reads its current
   higher than a DC operating point does. The grey band is the
   specification's +-3%, and the line marks the 0.45 V compliance edge.

At tt every sink is within 0.3% of its nominal ratio from 0.25 V up (model
bench transistor sweep), and ISRC3X within 0.5% from 0 V to VDD - 0.45 V
(ratio bench). Nearer its rail each output's cascode, and then its mirror
device, leave saturation.

.. figure:: powerup.png

   The four outputs on their client loads and the core current after a
   10 us VDD ramp at tt (powerup bench, four extracted leaves).

At tt the core is within 90% of its final current 2.0 us after VDD passes
1.62 V and never overshoots. The outputs follow through the bank's gate
filters and are within 90% about 8.5 us later.

.. figure:: rejection.png

   Change of each output per volt of VDD at tt and ss_cold, the clients'
   own supply held (psrr bench, four extracted leaves). The three sinks lie
   on one curve. The triangles are the project's rows at 1 and 10 MHz.

Below about 10 kHz the outputs follow the core, which moves 0.2 to 0.6 %/V.
Above that the core's own current used to carry a ripple that rose with
frequency, injected through the junctions and overlaps of the two cascode
drains that cross between its NMOS and PMOS sides and gained by the self-bias
loop, and ISRC3X's cascodes did the same into its output. Small capacitors now
inject the opposite currents: 16 PMOS fingers of 2/3 um from vd2 to VDD in the
core, and NMOS fingers to VSS on ps1 to ps3 (3 of 1/1 um each) in the bank,
105 um2 of gate in all. The lines of the bank's filtered PMOS gates are
guarded by VDD on metal2 and metal3, because a femtofarad from vbpf to VSS
moved ISRC3X by about 0.16 %/V at 1 MHz at ss_cold (psrr bench on a copy of
the extracted netlist). What is left at 1 MHz
is 0.30 to 0.76 %/V over the corners: the sinks carry
the core's ripple, which nulls at a smaller capacitor at ff_cold than at
ff_hot, and ISRC3X its units' own drain ripple, which also reaches their
gates through the gate-drain overlap. Above 10 MHz ISRC3X rises with the
capacitance of its cascodes' drains and of the bank's wiring to VDD.

.. list-table::
   :header-rows: 1

   * - Worst output (%/V of VDD)
     - DC
     - 1 MHz
     - 10 MHz
   * - sevmir at tt (psrr bench, four extracted leaves)
     - 0.32
     - 0.44
     - 1.13
   * - sevmir, worst of the five corners
     - 0.60
     - 0.76
     - 1.55
   * - the public SKY130 beta multiplier of the stretch rows, at tt (its
       recorded figures, not simulated here)
     - 0.15
     - 0.63
     - 6.0

.. figure:: noise.png

   Current noise density of ISNK1X and ISRC3X on their loads at tt and at
   ff_hot, the corner where ISRC3X is noisiest (noise bench, four extracted
   leaves).

From 1 kHz to 1 MHz ISNK1X carries 15.4 nA rms and ISRC3X 38.9 nA rms at
tt, and 22.2 and 59.9 nA rms at worst (ss_hot). Most of it comes from the
gate filters' resistors, whose thermal noise reaches the output gates below
the filters' corners of some tens of kilohertz. With those resistors made
noiseless, ISRC3X would carry 15.8 nA rms at tt and ISNK1X 9.7 nA rms (design
notes). The
resistors, their capacitors and the rejection trade against each other. A
smaller resistor alone lowers the noise but raises the filter's corner and
loses rejection at 1 MHz, and a smaller resistor with a larger capacitor
keeps both at the cost of area. A client that needs a quieter tail should
filter its own gate.

.. figure:: sevmir_core_layout.png

   The drawn core. M1 sits at the centre of the eight M2 units with their
   cascodes above, the resistor's four segments between two dummy bars below,
   and the interdigitated PMOS mirror at the top.

How it works
------------

The bipolar Widlar source (Graduate Entrance Analog Electronics from Zero,
Lecture 11 (Part 1): Current-Source Circuits, section 5.3) sets its current
from the difference of two base-emitter voltages across an emitter resistor,
I R = VT ln(IREF/IO). SKY130's only NPN (npn_05v5) needs a deep n-well and
comes in two fixed emitter sizes, and the macro is built from nfet_01v8,
pfet_01v8 and res_high_po alone. So we take the same topology to MOS. M1 is
one NMOS unit, M2 is eight with R in its source, and a PMOS mirror forces the
two branch currents to be equal. M2 then needs less gate overdrive than M1,
and the difference drops across R.

In strong inversion the overdrive goes as the square root of the current,
not as its logarithm. With K = 8 the loop settles where::

    I = 2 (1 - 1/sqrt(K))^2 / (uCox (W/L) R^2),   gm1 = 2 (1 - 1/sqrt(K)) / R.

The current depends on R and on mobility but not on the threshold voltage,
and the transconductance of M1 (and of any client device of the same type at
the same current density) is set by R alone. At tt and 27 C, V(vr) is
0.122 V across R (about 3.08 kOhm) for 39.8 uA (model bench transistor run at
1.8 V).

The loop has a second solution at zero current, where every device is off.
The start-up senses a cascoded copy of the core current and, while that copy
is below the pull-down of a long device stack, fires its kick. Three
0.5/20 um devices then lift VBN and VCM and pull VCP down, each by a fraction
of a microamp. The cascodes and M2 open with the first current, and the loop
grows to its own level without passing it, so no output overshoots. Once the
core runs, the sense copy (6.7 to 10 uA) outweighs the pull-down (at most
0.81 uA, from plain ngspice operating points of the schematic, given in the
design notes) and the kick shuts off. Without it the core stays dead, and a
copy with the kick devices' gates grounded waits for the whole 70 us and
1,060 us runs of the powerup bench.

Every branch is cascoded to keep the ratios, and that is the tight part at
1.62 V. At ss_cold (ss, -40 C, 1.62 V) the PMOS mirror needs about 1.13 V of
VSG, which leaves VBP at 0.50 V, and VCP sits at 0.26 V (function bench
figures ``vbp_v`` and ``vcp_v``). The PMOS units are 400 um2 at L = 1 um so
that VSG stays that low, and VCP comes from a stack that runs its own sink at
low overdrive, so that the sink stays saturated at 0.26 V. The NMOS sinks
are 60/2 um mirror units under 30/0.5 um cascodes on VCN (0.81 V at
ss_cold), which hold every sink within 0.3% of its ratio from 0.25 V up at
tt, well inside the 0.45 V compliance edge. M2's drain would follow VDD
through VBP, so each M2 unit has a
cascode whose gate VCM is made from four times R at a quarter of the core
current, and so tracks V(vr). The core current then moves by 0.05 to 0.12%
from 1.62 to 1.98 V (line bench).

The bank's output gates are not wired straight to the core. Each of its four
gate nets (VBP for ISRC3X, VCP for ISRC3X's cascodes, VBB for the sinks and
VCN for their cascodes) reaches its devices through 100 or 200 kOhm of
res_high_po into a MOS capacitor on the devices' own source rail, 5 to 14 pF,
with time constants of 1.5 to 4 us. No current flows in the resistors, so
the ratios do not move, but VDD ripple above some tens of kilohertz no longer
reaches the outputs, and neither does any fast edge of the core at start-up.
ISRC3X's cascodes are 50/0.5 um, an eighth of the core's, because a 400/1 um
cascode couples its output to VDD through about 0.5 pF. They take 37 mV more
VSG, which the mirror units' 0.19 V of VSD at ss_cold absorbs, and leave
ISRC3X 0.4 to 0.9% low. The filters hold 5,250 um2 of MOS gate and 700 um of
0.35 um poly resistor. In the layout the PMOS filters stand in an n-well, so
that what their resistors and lines couple to is VDD, which their nodes
follow, and VCP's capacitor takes the cascode row's spare places.

Temperature enters through R and through the mobility. The resistor replica
in the model bench reads 2,997, 3,078 and 3,253 Ohm per string at -40, 27
and 125 C (tt), a TC of about +400 ppm/C below 27 C and +580 ppm/C above it.
The product I R^2, which goes as 1/(uCox W/L), rises from 287 to 377 to
533 uA kOhm^2 over the same points, so the effective mobility falls as
roughly T^-1.1 to T^-1.2. The mobility term wins, and the current rises
from 31.9 to 39.8 to 50.4 uA. gm1 = 2 (1 - 1/sqrt(8))/R, by contrast, falls
by only 8% from -40 to 125 C, as R rises.

Model
-----

``model/sevmir.va`` is a Verilog-A model of the whole macro with the same
ports, compiled by OpenVAF (``make model``). Its core current is
i0 (1 + tc1 dT + tc2 dT^2) (1 + kvdd (VDD - 1.8 V)). Each output is its ratio
times that current, times a smooth compliance knee, plus its output
conductance. VCN and VCP are fitted voltages, and PD takes every output to
leakage through a smooth step. The model bench fits all of it at each corner
to nine transistor runs (three temperatures by three supplies) and compares
ISNK1X at points that the fit did not use. Its worst error was 0.070 to 0.135%
over the five corners (model bench, four extracted leaves). At tt the
fit gave i0 = 39.78 uA, tc1 = 2,860 ppm/C, tc2 = -1.37 ppm/C2,
kvdd = 0.19%/V and an ISNK1X output resistance of 9.6 MOhm. At ss_cold it gave
32.71 uA, 2,746 ppm/C, -1.38 ppm/C2, 0.20%/V and 10.4 MOhm.

The model is static. Every output takes its final current as soon as PD
falls, where the transistors take up to 15.9 us, and the supply coefficient
applies at every frequency, so the model shows neither the start-up nor the
rejection's rise above 10 kHz.

Layout
------

.. figure:: sevmir_layout.png

   The whole macro (``layout/plot_layout.py`` from ``build/layout/sevmir.gds``).
   From the left, the bias generator, the core and the bank stand with their
   PMOS rows at one height. The start-up lies under the bias generator and
   the core, and the bank's filters fill its lower left.

The macro is 225.0 x 241.2 um, 54,270 um2 (signoff's area of ``sevmir``). It
is drawn by ``layout/sevmir_layout.tcl`` (start-up and core) and
``layout/sevmir_macro.tcl`` (bias generator, bank and top cell), from the
kit's device generators, with ``make layout``. The table gives each pin from
the macro's lower left corner.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Where (um from the lower left corner)
   * - VDD
     - metal5
     - plate along the top edge, x 0 to 225, y 186.8 to 241.2
   * - VSS
     - metal5
     - strap on the bottom edge, x 22.7 to 64.3, y 0 to 1.6
   * - PD
     - metal4
     - right edge, y 18.8, 1 um wide
   * - VCN
     - metal4
     - right edge, y 106.8, 1 um wide
   * - ISNK1X
     - metal3
     - right edge, y 109.3, 1.4 um pad
   * - ISNK2X
     - metal3
     - right edge, y 114.3, 1.4 um pad
   * - ISNKH
     - metal3
     - right edge, y 119.3, 1.4 um pad
   * - VCP
     - metal4
     - right edge, y 172.3, 1.4 um wide
   * - ISRC3X
     - metal3
     - right edge, y 176.8, 1.4 um pad

The metal4 pins stop 0.2 um short of the right edge. The leaves use metal1 to
metal3 only, and the top cell draws its signal straps on metal4 (VBN and two
legs of PD cross on metal5) and VDD and VSS on metal5, so a client can route
on metal4 and metal5 only where the top cell leaves them free.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (signoff)
     - Arrangement
   * - ``sevmir_startup``
     - 6,026 um2
     - sense pair in its own n-well, the eight-device pull-down, the kick
       column, the NOR and the PDB inverter
   * - ``sevmir_core``
     - 13,033 um2
     - M1 at the centre of the eight M2 units, their cascodes above, the
       resistor's four segments between dummy bars, M3 and M4 interdigitated
       ABBA with their cascodes, and the cancelling capacitor's 16 fingers in
       the n-well beside them
   * - ``sevmir_biasgen``
     - 6,518 um2
     - the four branches side by side, their PMOS copies in the core's two
       rows, the VCM branch's four segments between dummy bars
   * - ``sevmir_bank``
     - 26,003 um2
     - the nine 60/2 um units in one row (D B A R B H B R A B D) under their
       cascodes, the reference and the ISRC3X units interleaved ABCD DCBA,
       the gate filters under a VDD plate with VDD guards beside their lines,
       and the cancelling capacitors in a row at the bottom right
   * - ``sevmir``
     - 54,270 um2
     - the four leaves and the straps between them

Every PMOS mirror source sits on a metal2 bus under a metal3 rail, and every
rail reaches one metal5 VDD plate over the mirror rows through rows of vias.
Worked out from the sheet resistances, the largest drop between two mirror
sources is 48 uV at the largest current (design notes), against the 0.1 mV
that the matching allows. VDD is best fed along the top edge.

Application notes
-----------------

The macro was simulated with each sink driving a differential-pair tail of
two nfet_01v8 devices (20, 40 and 10 um wide at L = 0.5 um for ISNK1X,
ISNK2X and ISNKH), the source driving a PMOS-input pair of two 100/0.5 um
devices, and VCN and VCP driving client cascode gates. The clients run from
their own supply, ramped with VDD.

PD is active high and must be driven from a source of a few kOhm or less (the
benches use 5 kOhm). With PD high the core current and every output are below
1 nA at 27 C and below 3 nA at 125 C, and the supply current is below 0.4 uA
at the five corners (0.39 uA at ff_hot, pdrelease bench). It rises
with supply when hot, to 0.76 uA at ff, 125 C and 1.98 V (pdrelease bench at
that condition, ``signoff sim`` with ``--at vdd=1.98 --at temp=125``,
extracted start-up and core). The
outputs turn off through the bank's gate filters within a few microseconds
of PD rising. After PD is released, having been asserted with the core
running, the core is back within 90% of its final current within 6.6 us and
every output within 15.9 us at every corner (pdrelease bench, ``t_settle_us``
and ``t_outputs_us``). A release after PD was held high from power-up is
slower, and misses 6.6 us at ss_cold. The
project's rows ``outputs_ramp`` and ``outputs_release`` hold the outputs to
20 us, as the specification holds the core.

Neither the core nor any output overshoots at power-up or at a PD release.
The largest output's peak over its final current is 1.00 at every corner
after a 10 us ramp and after a release (``peak_ratio`` of the powerup and
pdrelease benches). After a 10 us ramp the core is within 90% of its final
current 5.7 us after VDD crosses 1.62 V and every output within
15.0 us, both at ss_cold. A slow ramp (1 ms) gives no delay at all, because the core is
already running when VDD crosses 1.62 V. A client should not count on its
tail current before then.

Each output moves by less than 1 %/V of VDD at DC, 5 %/V at 1 MHz and 10 %/V
at 10 MHz at every corner. The psrr bench reads all four outputs, and the
worst are 0.60 %/V at DC (ISRC3X at ss_cold), 0.76 %/V at 1 MHz (the sinks at
ff_cold) and 1.55 %/V at 10 MHz (the sinks at ss_cold). So 50 mV of 10 MHz ripple
on VDD moves a tail current by at most 0.08%. Over the 33 crossings of the
specification's ranges the worst output reaches 1.91 %/V at 1 MHz and 1.86
%/V at 10 MHz, at the crossings with 1.62 V, the low resistor corner and a
slow NMOS, where M2's cascodes come close to leaving saturation (``make
rejection``, outside CI, ``doc/rejection_spread.rst``).
ISRC3X is the weaker output above about 10 MHz, and a client that needs more should
decouple its own supply.

The macro can be simulated with ngspice's default trapezoidal rule. At tt its
outputs then agree with Gear integration within 0.001% (design notes,
"Trapezoidal integration"). Our benches use Gear.

What the project has not met or not built is printed by CI from
``signoff/pending``: the stretch row of the supply rejection at 1 MHz,
and the parts of the trimmed variant that are not built yet, this section of
the datasheet among them. The README describes the variant as built on
transistors.
