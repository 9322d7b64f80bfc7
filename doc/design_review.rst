Design review
=============

The plan was reviewed before any design work by reading it against the
specification and working concrete cases through it. The table keeps every
fault that was shown, with its failing case, how serious it is, what was done
about it and the test or run that now covers it. A second reading of the plan
added the power-down case at the end. Nothing in the table eased a limit of
the specification.

"Covered by" names a test of ``tests/``, a row of a locked limits file run
by ``signoff run`` of its configuration, a planted fault of a configuration
in ``signoff/``, or a project row of ``signoff/sevmir.toml``. Everything
listed as covered runs in CI, with all four leaves drawn and extracted
(capacitance only) in ``signoff/sevmir.toml`` and the whole macro extracted
in ``signoff/sevmir_macro.toml``. Where the cover is a calculation and not a
run, the row says so.

Rows 1 to 13 come from the first review of the plan, before any design work.
Rows 14 to 21 come from a second review, held once the whole macro met every
binding row but the model's on the schematic, and row 22 from the work that
followed it. Rows 23 to 25 come from a review of the M2 cascode and its VCM
branch, run on the macro with the extracted core once the model had landed.
That review opened the loop at M2's gates and swept them at every process,
both temperature ends and 1.5, 1.62 and 1.98 V, and found one crossing each
time, at the operating point, so the VCM branch adds no second stable state.
Rows 26 to 33 come from a third review of the landed macro with the drawn
core. Its two serious findings, the start-up peak and the supply rejection,
have rows of the project's own in ``signoff/sevmir.toml``. Rows 34 to 41
come from drawing the bias generator, the bank and the top cell, and from the
plan's review of that work. Rows 42 to 47 come from a fifth review, held on
the landed macro with all four leaves drawn. Rows 43 and 47 concern the
trimmed variant. Rows 48 to 55 come from the fourth review, of the plan's
trimmed variant, and were taken up when the variant was built on
transistors and then with its trim register. Row 56 comes from a trace of the
supply rejection's path on the landed macro. Rows 58 to 64 come from a sixth
review, held on the landed trimmed variant with its trim register, and are
covered by rows of ``signoff/sevmir_trim.toml``, run on the variant with the
four shared leaves extracted and its two own blocks on their schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The 3x source draws its 120 uA from the macro's VDD, so a supply figure
       taken straight from I(VDD) reads about 270 uA at tt against 210 uA on
       a working macro.
     - serious
     - The supply figure is I(VDD) less the ISRC3X probe current.
     - ``supply_current`` row (function bench, tt); ``test_figures.py`` with
       known currents and a swapped sign.
   * - 2
     - On a 1 ms ramp the core reaches 90% near 1.35 V, before the 1.62 V
       crossing, so a plain "time to 90%" goes negative. A core that never
       starts reaches 90% of its leakage at once and reads 0.
     - serious
     - The settling time is the last moment after the crossing (or release)
       at which the current is below 90% of its final value, 0 where there is
       none. A final current under 16 uA prints the run length.
     - ``test_settle.py`` (settles before the crossing, dips after it, never
       starts); ``startup_ramp_10us`` and ``startup_ramp_1ms`` rows at every
       corner.
   * - 3
     - After extraction no M2 gate net is left to open the loop on, and an AC
       run at a zero-current operating point reads a gain near 0 and passes.
     - serious
     - M2's gates are the core port ``vbn2``, tied to VBN in the top cell. The
       loop bench opens the loop there and prints no gain when the operating
       point's core current is under 16 uA.
     - ``loop_gain`` row at every corner, on the extracted core in CI, with a
       replica of M2's gate load on VBN (row 28).
   * - 4
     - An NMOS cascode on M2 biased from VCN leaves M2 in triode, because M2's
       source sits one IR above ground. K then acts as about 3 and the core
       falls to about 29 uA.
     - serious
     - No VCN cascode on M2. The line figure is held by longer L on M1 and M2
       and by a larger K (see the K = 8 row below).
     - ``line`` and ``function_typical`` rows.
   * - 5
     - The headroom was budgeted with a PMOS threshold far too low. At ss and
       -40 C, VSG of the mirror is about 1.26 V, so VBP is near 0.36 V at
       1.62 V and 0.24 V at 1.5 V.
     - serious
     - Budget restated. The mirror units were made 400 um2 at L = 1 um, so
       their VSG is about 1.14 V at 40 uA at ss and -40 C (plain ngspice DC
       sweep of one unit).
     - ``function`` and ``mc_*`` rows at ss_cold, with VBP printed by the
       function bench as ``vbp_v``. The 1.5 V case is the stretch ``mc15_*``
       rows.
   * - 6
     - VCP sits near 0.2 V at ss, -40 C and 1.62 V. An NMOS sink on VBN
       saturates only above M1's overdrive and so drifts into triode.
     - serious
     - The VCP sink takes its gate from its own low-overdrive NMOS diode fed by
       an uncascoded PMOS copy on VBP (the third bias generator branch).
     - ``function`` at ss_cold with VCP (the sink's VDS) printed as
       ``vcp_v``; stretch ``mc15_*`` rows.
   * - 7
     - An uncascoded start-up sense trips once M2 has pulled VBP down, before
       VCP has opened the PMOS cascodes, so the kick ends with the core still
       dead.
     - serious
     - The sense copy has its own VCP cascode, so it reports only current
       that passes open cascodes.
     - ``startup_ramp_1ms`` and ``startup_pd_release`` at ss_cold with VCP on
       its client load; ``mc_start`` over 200 seeds on each of three
       processes.
   * - 8
     - At ff, -40 C and 1.62 V gm/I is about 26/V (NMOS) and 24/V (PMOS), so
       200 and 60 um2 units give 3 sigma of 5.4% and 5.9% before any mean
       error.
     - serious
     - PMOS units of 400 um2, NMOS units of 120 um2, mean error at the
       Monte Carlo condition held small, and a replica of ten resistor
       strings in the bench.
     - ``mc_1x``, ``mc_2x``, ``mc_half`` and ``mc_3x`` on tt, ss_cold and
       ff_cold.
   * - 9
     - At ss and 125 C a 20 uA sink unit carries about 40 uA at half the
       mobility, so VDS,b + VDSAT,c reaches 0.46 to 0.49 V against 0.45 V.
     - serious
     - NMOS units at about 0.065 V of overdrive at tt.
     - ``ratio_*`` rows at ss_hot.
   * - 10
     - Tens of MOhm give 5 nA or less for a 0.1 V step, under ngspice's default
       current resolution, so the output resistance can come out negative.
     - minor
     - The rout bench runs with reltol 1e-6 and abstol 1e-15 and steps the
       client tail from 0.5 to 0.7 V, read after settling.
     - ``rout_1x`` row.
   * - 11
     - The kit's mobility exponent puts ss, 125 C with low resistors at 89 to
       95 uA against 100 uA.
     - minor
     - The core is centred at 40 uA at tt.
     - ``core_current`` row at ss_hot.
   * - 12
     - A power-down that clamps nothing keeps the core at 40 uA. The release
       bench releases PD at full VDD, sees the core never below 90% and
       prints 0 us, the best result, at every corner.
     - serious
     - The pdrelease bench powers up with PD low, asserts PD, and prints the
       run length unless the core, supply and all four output currents are
       below 1 uA for the last 10 us before the release.
     - ``startup_pd_release`` row; planted fault ``pd_clamps_open``, which
       ties the clamps off in the top cell.
   * - 13
     - With K = 4 and L = 4 um the line figure reached 2.47% at ss_cold and
       ff_cold against 2%, because M2's drain follows VDD through VBP.
       Doubling K changes the core, so its cases were worked again on the
       schematic. IR rises to about 0.12 V at tt (V(vr) in the line bench,
       ``signoff sim``), and with VBP at 0.49 V at ss_cold (``vbp_v`` of the
       function bench in the CI run) M2 keeps about 0.4 V of VDS. The loop
       gain in the CI run reads 0.49 to 0.59 over the corners.
     - serious
     - K = 8, which halves the core current's sensitivity to M2's output
       conductance.
     - ``line``, ``loop_gain`` and ``function`` rows at every corner.
   * - 14
     - A fingered PMOS is not its single-finger copy: at tt, -40 C and the
       same VSG, eight 50 um fingers carry about 2% more than one 400 um
       device through the kit's narrow-width term, so a fingered M3 copied by
       single-finger bank units moves every ratio. With only M3 and M4 in
       fingers the function bench read -1.6% at tt and -2.1% at ss_cold on the
       schematic.
     - serious
     - Every device is written with the layout's finger geometry, and every
       PMOS on VBP or VCP, drawn or not, uses M3's 50 um finger (``nf=8``
       for a unit, ``nf=2`` for a quarter unit). One ``nf=8`` instance and
       eight repeated fingers gave a standard deviation of 0.318 and
       0.322 uA over 200 seeds (``make fingers``), so the bank uses ``nf=``.
     - ``function_typical``, ``function`` and ``ratio_*`` rows at every
       corner, on the extracted core in CI; the README gives the schematic
       and extracted figures side by side. ``make fingers`` (outside CI).
   * - 15
     - The power-down fault might stop acting once the core is drawn, since
       a patch to a drawn cell's schematic no longer reaches the simulation.
     - checked, not a fault
     - ``pd_clamps_open`` rewires the PD and PDB ports in the top cell, which
       stays a schematic, so it still acts.
     - the faults check of ``signoff run signoff/sevmir.toml``, run with the
       layout keys in.
   * - 16
     - The model is fitted again in every run, so a model with a wrong 2x
       ratio typed in, or an ISNK2X built of three units, still passes
       ``model_agreement``, which judges ISNK1X.
     - serious
     - The model bench prints the compiled model's own ratio error of each
       output against its nominal multiple of ISNK1X, and the project's row
       ``model_ratio_2x`` holds the 2x one to +-3%. With ISNK2X of three units
       the model's 2x ratio went from -0.001% to -25.0% at tt while
       ``model_agreement`` still read 0.116% (fault runs of
       ``signoff run signoff/sevmir.toml``).
     - planted faults ``bank_cascode_on_half`` (aimed at ``function_ratio``)
       and ``bank_cascode_on_half_model`` (aimed at ``model_ratio_2x``), one
       patch of the layout script (row 35).
   * - 17
     - The start-up's sense pair cannot sit in the core's n-well: two leaf
       cells share no shapes, so its body would be an untapped net.
     - serious
     - The sense pair has its own n-well and VDD tap in ``sevmir_startup``.
       It need not match the core: 6.7 to 10 uA face a pull-down of at most
       0.81 uA.
     - LVS of both cells in ``signoff/sevmir_core.toml``.
   * - 18
     - A shorted resistor segment raises the core current by about a third,
       past 100 uA only at ss_hot, so ``core_drawn`` would see it at one
       corner only.
     - minor
     - Layout faults are aimed at LVS, which compares the merged series
       length of the resistor and every connection of the core.
     - the layout faults of ``signoff/sevmir_core.toml``: ``vr_via_dropped``
       (the via between the vr wire and the first segment left out) and
       ``resistor_segment_shorted`` (a metal1 strap across one segment).
   * - 19
     - Nothing in CI shows that the start-up does its job. With the pull-in's
       gate tied to VSS on a copy, the powerup bench printed 70 us and
       1,060 us (the run lengths) at tt, ss_cold and ff_cold.
     - minor
     - That slip is planted, in the drawn start-up and its schematic.
     - planted fault ``pullin_gate_grounded``, aimed at
       ``startup_ramp_10us``.
   * - 20
     - Every output peaks at 2.9 to 3.0 times its final current for about
       0.2 us after the pull-in fires (function bench at tt, before the M2
       cascode). With the cascode and the extracted core the peak after a
       10 us ramp is 2.6 to 9.3 times over the five corners.
     - minor
     - No limit in the specification. Repaired later, see row 26.
     - ``powerup_peak`` and ``pdrelease_peak`` rows (row 26).
   * - 21
     - The line row's margin was thin: 1.79% at ss_cold against 2%, and the
       stretch row asks for 0.5%, because M2's drain follows VDD through VBP.
     - minor
     - An NMOS cascode on each M2 unit with its gate on VCM, a fourth bias
       generator branch that tracks V(vr) (design notes, attempt 6 of the
       line regulation note). The line figure fell to 0.11% at ss_cold on
       the schematic.
     - ``line`` and ``line_stretch`` rows at every corner.
   * - 22
     - VCM is made from a copy of the core current, so with the cascode in
       place the core stayed at zero after both ramps and after a PD release
       (70 us, 1,060 us and 130 us, the run lengths, at tt and ss_cold).
     - serious
     - A PD-gated pull-up of two 0.5/20 um pfets in series lifts VCM by a
       fraction of a microamp until the core runs.
     - ``startup_ramp_10us``, ``startup_ramp_1ms`` and
       ``startup_pd_release`` at every corner; ``mc_start`` over 200 seeds
       on each of three processes.
   * - 23
     - On the schematic (``signoff sim --schematic``, saturation voltages read
       from the devices), M2's cascode has little headroom at ss, 125 C and
       1.62 V (118 mV across
       it against 93 mV of saturation voltage, gain 12.5, and 9.4 on the worst
       of 20 seeds), and is in triode at 1.5 V when hot, while M2 itself has
       0.42 V against 0.135 V. The triode device in the VCM stack drops 0.24 V
       at -40 C and 0.42 V at 125 C, and M2's drain follows it.
     - minor
     - None for now. Every row is met, and the line figure at the hot corners
       is 0.060% (ff_hot) and 0.062% (ss_hot), the best of the five. A VCM
       stack with a smaller temperature coefficient (a wider, lower-overdrive
       triode device) would give the cascode about 0.15 V more when hot.
     - ``line``, ``line_stretch`` and ``loop_gain`` at every corner.
   * - 24
     - The comments on M2's headroom in the core and bias generator netlists
       gave 0.15 to 0.2 V, where the review measured 0.15 to 0.29 V above the
       saturation voltage and 0.2 to 0.42 V of VDS.
     - minor
     - Comments corrected to the measured range.
     - none beyond the comments themselves.
   * - 25
     - The datasheet gave the power-down supply current as below 0.4 uA at
       every corner, but at ff, 125 C and 1.98 V, a condition between the
       five corners, it is 0.76 uA (pdrelease bench with ``--at vdd=1.98
       --at temp=125``).
     - minor
     - The datasheet gives both figures and says which is which. The bench's
       own power-down check (everything below 1 uA) still holds.
     - ``startup_pd_release`` at every corner.
   * - 26
     - The start-up kick drove every output to about ten times its final
       current at each PD release and power-up: 10.7 times at ff_cold after a
       release, 9.3 times after a 10 us ramp, with the supply current at
       1.8 mA (extracted core). The 2/0.5 um pull-in held VBN above its final
       value while VCP stayed at VDD, and VBP fell 0.1 V past its level
       before the cascodes opened.
     - serious
     - RC filters on the bank's gates (row 27), a 0.5/20 um pull-in, and two
       more such devices on the kick that pull VCP down and VCM up, so that
       the cascodes and M2 open with the first current. Every output and the
       core now peak at 1.00 to 1.003 times their final current on the
       schematic, and the outputs at 1.00 in CI. Design
       notes, "Outputs at ten times their current after the start-up kick".
     - project rows ``powerup_peak`` and ``pdrelease_peak`` (at most 2 at
       every corner), stretch rows at 1.1; start-up rows and ``mc_start``;
       planted fault ``pullin_gate_grounded``, which now grounds the kick
       column's gate strap.
   * - 27
     - Every output's supply rejection collapsed above about 20 kHz: 27 %/V
       at 1 MHz and 82 %/V at 10 MHz at ss_cold (extracted core). Beyond the
       unfiltered gates, ISRC3X's 400/1 um cascodes couple the output to VDD
       through about 0.5 pF, which alone gives 45 %/V at 10 MHz.
     - serious
     - RC filters into MOS capacitors on the bank's four gate nets, and
       ISRC3X cascodes of 50/0.5 um with the triode device of the VCP branch
       at 50/14 um for the VSD they need. Design notes, "Supply rejection
       lost above 20 kHz".
     - project rows ``psrr_dc``, ``psrr_1mhz`` and ``psrr_10mhz`` (at most 1,
       5 and 10 %/V) at every corner from the psrr bench, which checks its
       operating point's core current first; stretch rows at 0.6 and 6 %/V,
       not met at ss_cold; the datasheet's rejection curve.
   * - 28
     - The loop bench drove M2's eight gates from the injection source, so
       the measured gain missed 8/9 of VBN's gate load (gain peak 0.544
       against 0.538 at DC at tt).
     - minor
     - Eight copies of M2's units in the bench, gates on VBN, whose drain and
       source follow M2's through unity-gain controlled sources, so they take
       no current from the core. The peak read 0.560 at tt with the extracted
       core (``signoff sim``).
     - ``loop_gain`` row at every corner.
   * - 29
     - M2's cascode has 0.130 V of VDS against 0.049 V of saturation voltage
       at ss, -40 C and 1.62 V with low resistors.
     - minor
     - Recorded in the design notes ("M2 cascode headroom at low
       resistors"). The core did not change in the repairs of rows 26 and 27.
     - the crossings (``make crossings``), where every res-low crossing runs
       the powerup, pdrelease and line benches.
   * - 30
     - The schematic wrote junction perimeters as W + 0.58 um, where the
       drawn devices have 2W + 0.58 um (55.38 um for a pair unit, 100.58 um
       for each 50 um PMOS finger).
     - minor
     - Every device in the schematics now carries the layout's perimeter,
       per finger.
     - the README's schematic and extracted columns.
   * - 31
     - ``make crossings`` ran only the function and powerup benches.
     - minor
     - It runs every short bench (function, powerup, pdrelease, ratio, rout,
       line, psrr) at the 33 crossings, with their rows, and records
       signoff's verdict on each.
     - ``doc/crossings.rst``.
   * - 32
     - With ngspice's default trapezoidal rule the macro read output
       currents up to 1.8% off (ISNKH at tt), which a client's top-level
       simulation with default settings would see.
     - minor
     - With the gate filters of row 27 the trapezoidal rule gives every
       output within 0.001% of Gear at tt. Design notes, "Trapezoidal
       integration".
     - one function bench run with the trapezoidal rule at tt, in the design
       notes.
   * - 33
     - With a distribution's own python3 first in PATH, ``.ci/run`` stopped
       at its first ``pip install`` (externally managed environment).
     - minor
     - ``make setup`` creates a virtual environment in ``build/venv``, and
       every Python step of the Makefile, ``.ci/run`` and the sign-off
       configuration runs its python.
     - ``.ci/run`` on a clean clone, once with /usr/bin first in PATH.
   * - 34
     - The bank's NMOS units in one row could leave an output's centroid off
       the reference's, so a gradient along the row would move its ratio.
     - serious
     - The row reads D B A R B H B R A B D (dummy, ISNK2X, ISNK1X, reference,
       ISNKH), each unit under its own cascode, and the layout script prints
       every output's centroid from its own placement: all at the
       reference's, offset (0, 0).
     - ``bank_drawn``, ``macro_drawn``; the mismatch rows, with the bank
       extracted.
   * - 35
     - Once the bank is drawn, a patch to its schematic reaches no simulation,
       so the bank faults stop acting (review of the drawn-macro plan).
     - serious
     - The fault is a one-word patch of the layout script's list of cascode
       drains: one ISNK2X unit's cascode drain on the ISNKH line (ISNK2X
       -25%, ISNKH +100%), planted three times with ``make layout model``.
     - planted faults ``bank_cascode_on_half`` of ``signoff/sevmir.toml``
       (``function_ratio``, ``model_ratio_2x``) and of
       ``signoff/sevmir_blocks.toml`` (``lvs:sevmir_bank``).
   * - 36
     - The three ISRC3X cascodes sit at the right end of their row, next to
       the output's pad, and not over their units' fingers, so their
       centroid is about 40 um off the mirror's.
     - minor
     - The mirror row keeps ABCD DCBA four times, xpr with the three ISRC3X
       units, and xprc's fingers sit over xpr's. A cascode's mismatch reaches
       ISRC3X only through its unit's output conductance. Beside the pad the
       output's line is 16 um long instead of 100 um, and with the first
       repair of row 41 the rejection at 10 MHz went from 10.69 to 9.43 %/V
       at ss_cold (design notes).
     - ``ratio_3x``, the ISRC3X mismatch row and ``psrr_10mhz``, with the
       bank extracted.
   * - 37
     - The cascode row's 21 spare places are MOS capacitors on vcpf and not
       dummies tied to VDD.
     - minor
     - Every matched finger still has the same poly and diffusion beside it,
       and only the gate's potential differs. The 9 pF on vcpf lowered the
       rejection at 10 MHz, and on vbpf they had slowed ISRC3X's settling
       (design notes).
     - ``function_ratio`` and ``psrr_10mhz``, with the bank extracted.
   * - 38
     - The bias generator's three copies on VBP stand side by side, with
       their centroids 6 um apart, and are not interleaved.
     - minor
     - The copies make VCN, VCP and VCM. Their mismatch moves a cascode gate
       by a few millivolts and no output's ratio, as long as the outputs keep
       their compliance.
     - ``biasgen_drawn`` (the edges bench at 0.45 V and VDD - 0.45 V) and the
       mismatch rows, with the bias generator extracted.
   * - 39
     - The top cell held ideal wire-load capacitors, so its LVS could not
       pass, and the drawn straps' loads were unknown (review of the
       drawn-macro plan).
     - serious
     - The top cell wires the leaves only. ``benches/wires.spice`` holds each
       strap's capacitance (macro extraction less the leaves', to VDD and to
       VSS apart), and only the benches of ``signoff/sevmir.toml`` use it.
     - LVS of ``sevmir`` in ``signoff/sevmir_macro.toml``; every row of
       ``signoff/sevmir.toml``; ``macro_drawn``.
   * - 40
     - A drop on VDD between mirror sources is a ratio error (1 mV is about
       1% at the cold corners), and capacitance-only extraction cannot show
       it.
     - serious
     - Every mirror row has a metal3 rail over its source bus, joined by
       via rows to one metal5 plate over all the mirror rows. Worked out
       from the sheet resistances, the worst drop between two mirror
       sources at the largest current is 48 uV (design notes).
     - a calculation in the design notes, not a run.
   * - 41
     - The bank's first drawing lost the supply rejection rows at ss_cold
       (5.45 %/V at 1 MHz, 10.69 %/V at 10 MHz), through wiring coupled
       into the filtered gates.
     - serious
     - The PMOS filters' resistors stand in an n-well beside their
       capacitors, the cascode gate filter's capacitor moved off the PMOS
       lines, and ISRC3X's line is short (four attempts in the design
       notes).
     - ``psrr_1mhz`` and ``psrr_10mhz``, with the bank extracted.
   * - 42
     - CI would not fit a 2-core machine once the trim search lands. A clean
       clone ran ``.ci/run`` in 14 min 43 s on 8 cores with 88.5 min of user
       and 4.9 min of system time, most of it in 1,200 mismatch decks held to
       20 ns steps.
     - serious
     - Every deck gives a maximum step fitted to what it reads, and the post
       scripts run one BLAS thread. The figures before and after were
       compared at the five corners (design notes, "Decks that cost more
       than their readings"). CI's user and system time is in the README.
     - The README's CI time, a measurement and not a gate.
   * - 43
     - The trimmed variant's search and start-up budgets date from before the
       bank's filters and the current-limited kick.
     - serious
     - The search powers up at code 32, computes the code from the DAC's law
       and checks it with its neighbours in one transient, then runs the
       ends: four runs a seed. The start-up budget at ss_cold and code 0 is
       in the design notes. VCP of the variant falls 0.6 us after VBPT
       through its own uncascoded copy, so it has no kick.
     - ``trim_core``, ``trim_mc`` (trim bench); ``trim_ramp`` and
       ``trim_release`` at codes 0, 32 and 63, every corner.
   * - 44
     - The filters' resistors double the outputs' current noise, and no
       figure said so.
     - minor
     - A noise bench reads each output's density at 10 kHz and its noise
       from 1 kHz to 1 MHz, and rows hold ISNK1X and ISRC3X with a tenth to
       spare over the worst corner. The datasheet gives the curve and the
       trade against area and rejection (design notes, "Filter resistors
       double the output noise").
     - ``noise_1x_10k``, ``noise_1x_rms``, ``noise_3x_10k`` and
       ``noise_3x_rms`` at every corner.
   * - 45
     - The datasheet said that every output meets the rejection, but the
       psrr bench read ISNK1X and ISRC3X only.
     - minor
     - The psrr bench reads all four outputs, and its rows judge the worst.
     - ``psrr_dc``, ``psrr_1mhz`` and ``psrr_10mhz`` at every corner.
   * - 46
     - ISRC3X was still settling when the function and mismatch decks read
       it, and when the ratio bench began its sweep.
     - minor
     - The decks read at 60 us and the ratio bench sweeps from 50 us, and the
       function bench prints the largest drift of any output over the last
       2 us (design notes, "ISRC3X read before it had settled").
     - ``settled`` and ``settled_ends`` at every corner, ``settled_mc`` and
       ``settled_mc15`` at every seed of the mismatch rows.
   * - 47
     - The Verilog-A model has no dynamics, and its datasheet section did not
       say so.
     - minor
     - The datasheet's model section says so. A lag on each output and the
       rejection's pole and zero are left for the trimmed variant's model.
     - Not built (``sevmir_trim_model`` in ``signoff/pending``).
   * - 48
     - The compensation first planned cannot run at 1.62 V: a gate-source
       voltage across a resistor behind a follower and a mirror stacks about
       1.8 V at ss, -40 C.
     - serious
     - A PMOS diode and a resistor in parallel from VDD, fed by a core copy.
       At ss_cold xmc takes 1.20 V and leaves 0.42 V for the copy below it
       (design notes). A first cut with a local loop oscillated, and the
       chosen cell has no loop, so it needs no stability row.
     - ``trim_core`` and the variant's function bench at ss_cold.
   * - 49
     - Feeding the constant-gm bias generator and bank from the trimmed diode
       breaks the ratio rows, which divide by the untrimmed core current, and
       leaves the macro dead, since VCP could not fall.
     - serious
     - The core, its start-up and bias generator stay on VBP and VCP. The
       compensation takes NMOS copies from VBN, and ``sevmir_trimbias`` on
       VBPT makes the bank's cascode gates. The variant's ratio rows are
       taken against ISNK1X, and its start-up is timed on ISNK1X.
     - ``trim_ratio``, ``trim_ratio_2x``, ``trim_ratio_half``,
       ``trim_ratio_3x``, ``trim_ramp`` and ``trim_release``.
   * - 50
     - A trim search that steps every code for 200 seeds would not fit CI.
     - serious
     - Four runs a seed (row 43), about 9 core-seconds.
     - CI's user and system time in the README, a measurement and not a gate.
   * - 51
     - LOAD had no timing against SCK, so a LOAD on the sixth SCK edge
       latches a mixed code.
     - minor
     - LOAD rises at least one SCK period after the last SCK edge (README).
       The flow times the path from the shift register into the latch over
       one SCK period, and the testbench checks a LOAD after three of six
       bits against its defined result.
     - ``logic_failures`` and ``logic_checks``; ``trimreg_setup_slow`` and
       ``trimreg_hold_fast``.
   * - 52
     - The trim latch is unknown before RSTN, so the trimmed current can
       start anywhere in its range.
     - minor
     - RSTN is held low through power-up (README) and sets the latch to code
       32 at once. The start-up rows run at codes 0, 32 and 63, the ends and
       middle of the range.
     - ``logic_failures`` (reset with every output checked for X and Z);
       ``trim_load_mid``, which holds RSTN low through the ramp;
       ``trim_ramp`` and ``trim_release``.
   * - 53
     - The compensation's error budget lines were the wrong way round: the
       tt law leaves about -0.4% of curvature at 125 C, while the weighting
       of a 1/R^2 and a 1/R term moves by about 2% at 125 C.
     - minor
     - The trimmed current is held to 38 to 42 uA at both supply and
       temperature ends of every corner and over 200 seeds. The low-R
       corners lose about 2.5% at -40 C and the high-R corners at 125 C.
     - ``trim_core``, ``trim_mc`` and the stretch row at 3%.
   * - 54
     - The variant's supply current was not budgeted.
     - minor
     - A row of 260 uA at tt, less the outputs. The constant-gm macro keeps
       its 210 uA.
     - ``trim_supply``.
   * - 55
     - The trim register's timing must carry the specification's 5% derate.
     - minor
     - The flow bench times the routed register at sky130hd's slow and fast
       corners with the cells derated by 5% both ways.
     - ``trimreg_setup_slow``, ``trimreg_hold_slow``, ``trimreg_setup_fast``
       and ``trimreg_hold_fast``.
   * - 56
     - The rejection's stretch rows were missed (2.1 to 3.75 %/V at 1 MHz,
       8.4 %/V at 10 MHz at ss_cold), because the core's two crossing
       cascode drains inject a current that the self-bias loop gains, and
       the bank's reference and ISRC3X cascodes do the same.
     - minor
     - Cancelling capacitors: 16 fingers of 2/3 um PMOS from vd2 to VDD in the
       core and NMOS fingers on ps1 to ps3 (3 of 1/1 um each) in the bank, a
       VDD plate over the bank's filter capacitors, and VDD guards beside
       the filtered PMOS gates' lines (row 57). The 10 MHz stretch row is
       met. The 1 MHz one stays pending after five attempts (design notes),
       at 0.76 %/V at worst (CI run of ffd1c6a, four leaves extracted).
     - ``psrr_dc``, ``psrr_1mhz`` and ``psrr_10mhz`` and their stretch rows;
       ``make rejection`` (33 crossings and 30 seeds at ss_cold, outside CI,
       ``doc/rejection_spread.rst``).
   * - 57
     - The filtered PMOS gates vbpf and vcpf kept 2.8 and 6.9 fF to VSS in
       the bank's wiring, and vbpf's share alone moved ISRC3X by 0.45 %/V at
       1 MHz at ss_cold (psrr bench on a copy of the extracted netlist). At the crossings with 1.62 V, the low resistor
       corner and a slow NMOS, M2's cascodes come within 14 mV of leaving
       saturation and every output moves up to 1.9 %/V at 1 MHz.
     - minor
     - VDD guards on metal2 and metal3 beside the lines, which leave 0.52 and
       2.15 fF, and the capacitors sized again (design notes). The cascodes'
       headroom at those crossings is recorded in the design notes and is
       not fixed: the specification's rows run at the five corners, where
       they keep 74 mV or more.
     - ``psrr_1mhz`` and its stretch row; ``make rejection``
       (``doc/rejection_spread.rst``).
   * - 58
     - The README gave the variant's CTAT resistor rc as 80 kOhm, where it
       was four res_high_po 0.35 um segments of 40 um, about 160 kOhm.
     - serious
     - The README gives rc as built, four 41.9 um segments, about 170 kOhm
       (VSG over rc's current at tt, psrr bench's operating point).
     - Read against ``spice/sevmir_ztc.spice``; the variant's datasheet
       section is not written yet.
   * - 59
     - The trim code spread by 2.9 codes over 200 seeds at tt and ff_cold
       trimmed at code 7, so fast parts with high resistors could run out of
       codes. The subtraction's pair xmc and xmcc was the largest term.
     - serious
     - xmt and xmp at over four times their gate area, xmc and xmcc as
       sixteen and thirty-two 10/2 um fingers, and the weights set again.
       The code now spreads by 1.5 codes at tt, 1.2 at ff_cold and 1.7 at
       ss_hot (CI run of 10df8d0). ff_cold trims at code 8 and ss_hot at 51,
       each more than 4 sigma of its process's spread from the end. Six bits at an offset of
       75 serve, so no seventh bit was added.
     - ``trim_range_mc`` and ``trim_core_mc`` over 30 seeds at the ff_cold
       and ss_hot processes; ``trim_mc``, ``trim_range`` and ``trim_core``.
   * - 60
     - The variant's rejection at DC reached 3.5 %/V at ff_hot, because
       xmt's and xmp's drains follow VDD.
     - minor
     - xmt and xmp cascoded on the constant-gm bias generator's VCN, with
       wide cascodes that leave xmt 0.16 V at ss_cold (design notes). A
       psrr bench reads all four outputs from an operating point that it
       checks, at codes 0, 32 and 63, with the trim code on the macro's VDD.
       A MiM capacitor on the CTAT node g brings the 1 MHz figure from 1.36
       to 0.76 %/V at worst. The 1 MHz stretch row stays pending after five
       attempts (design notes).
     - ``trim_psrr_dc``, ``trim_psrr_1mhz``, ``trim_psrr_10mhz`` and their
       stretch rows.
   * - 61
     - The variant lacked the macro's rows: start-up after a 1 ms ramp and
       its peak (1.45x at ff_hot and code 63), line, output resistance,
       ratio mismatch, rejection and noise.
     - minor
     - The rows stand in the variant's configuration. The 1 ms peak came
       from xmt starving before xmp while VDD is low, and a wide xmc holds
       it to 1.05x (design notes).
     - ``trim_ramp_1ms``, ``trim_ramp_1ms_peak`` and the peak stretch rows,
       ``trim_line``, ``trim_rout``, ``trim_mc_2x``, ``trim_mc_half``,
       ``trim_mc_3x`` and ``trim_mc_start`` (200 seeds at ss_cold), the
       psrr rows and ``trim_noise_1x_10k``, ``trim_noise_1x_rms``,
       ``trim_noise_3x_10k`` and ``trim_noise_3x_rms``.
   * - 62
     - The variant's supply row was read at code 32, while code 0 draws the
       most, 259.4 uA at tt against 260.
     - minor
     - The row is read at code 0, and the trim bench prints the figure at
       the trimmed code. A larger PTAT ratio lets xmt run at 16 uA, which
       brings code 0 to 250 uA (design notes).
     - ``trim_supply`` at code 0 and ``trim_supply_trimmed``.
   * - 63
     - The step at the DAC's major carry has a sigma of about a third of an
       LSB, and ``trim_step`` was judged at the corners only.
     - minor
     - ``trim_step`` is held over the 200 seeds of ``trim_mc`` too. Each
       bit's fingers will be spread about the array's centre when the DAC is
       drawn.
     - ``trim_step_mc``.
   * - 64
     - The trim load bench drove the trim pins from behavioural sources,
       with no driver resistance and no standard-cell edge.
     - minor
     - The register's outputs drive TRIM0 to TRIM5 through the kit's
       sky130_fd_sc_hd__buf_2 cells, as transistors on the macro's VDD.
     - ``trim_load_mid``, ``trim_load_order`` and ``trim_load_settled``.
