# sevmir

sevmir is a self-biased constant-gm bias macro for the 1.8 V devices of SKY130, placed under every amplifier of a product chip. A beta-multiplier core sets about 40 uA with a res_high_po resistor, and a cascoded mirror bank copies it out as three NMOS sinks (40, 80 and 20 uA) and one PMOS source (120 uA). It needs no reference, no clock and no trim, and works from 1.62 to 1.98 V and −40 to 125 C. An active-high PD input powers it down.

```
 PD ──►┌──────────┐ kick ──► VBN ┌──────────┐   VBP    ┌──────────┐ VCN, VCP ──► exported
       │ start-up │◄── sense ─── │   core   │────────►│ bias gen │───────┐
       └──────────┘   (VBP)      │M1:M2 1:8 │◄── VCM ─└──────────┘       ▼
                                 │ R, PMOS  │   VBP    ┌──────────┐ ISNK1X ISNK2X
                                 │ cascodes │────────►│   bank   │ ISNKH  ISRC3X
                                 └──────────┘         └──────────┘
```

M1 is one NMOS unit and M2 eight, with the resistor in M2's source. A cascoded PMOS mirror forces equal branch currents, so that in strong inversion I = 2(1 − 1/√K)²/(μCox·(W/L)·R²) with K = 8. Each M2 unit has an NMOS cascode whose gate VCM tracks V(vr), so that M2's drain no longer follows VDD through VBP. The start-up senses a cascoded copy of the core current and, until that current flows, lifts VBN and VCM and pulls VCP down, each by a fraction of a microamp, so that the loop grows to its own level without overshoot. The bias generator makes the wide-swing cascode gates VCN and VCP and the core's VCM from four 10 uA branches, and the bank copies the core's PMOS unit into every output. The bank's four gate nets reach its output devices through RC filters of 100 or 200 kOhm into MOS capacitors of 5 to 14 pF, which keep supply ripple above some tens of kilohertz off the outputs, and ISRC3X has small cascodes (50/0.5 um) so that little capacitance couples its output to VDD. Every PMOS mirror unit on VBP is built of 50 um fingers, as M3 and M4 are drawn.

## Ports

| Port | Direction | Nominal | Range |
|---|---|---|---|
| VDD | supply | 1.8 V | 1.62 to 1.98 V |
| VSS | ground | 0 V | |
| PD | input | low runs, high powers down | CMOS levels of VDD |
| ISNK1X | sink | 40 uA | 0.45 V to VDD |
| ISNK2X | sink | 80 uA | 0.45 V to VDD |
| ISNKH | sink | 20 uA | 0.45 V to VDD |
| ISRC3X | source | 120 uA | 0 V to VDD − 0.45 V |
| VCN | output | NMOS cascode gate | gate loads only |
| VCP | output | PMOS cascode gate | gate loads only |

The subcircuit is `sevmir VDD VSS PD ISNK1X ISNK2X ISNKH ISRC3X VCN VCP` in `spice/sevmir.spice`. Its blocks are `sevmir_startup`, `sevmir_core`, `sevmir_biasgen` and `sevmir_bank`, one file each in `spice/`.

## Results

All four leaves are drawn and assembled in the top cell `sevmir` (`layout/sevmir_layout.tcl` and `layout/sevmir_macro.tcl`). Every figure below comes from `.ci/run` on a clean clone of commit ffd1c6a with an empty HOME, on 2026-12-26, with the core's and the bank's cancelling capacitors and the guards of the bank's filtered PMOS gates drawn (see "Supply rejection" below). Its `signoff run signoff/sevmir.toml` simulates the start-up, core, bias generator and bank as extracted by Magic (capacitance only), with the top cell's straps as the loads of `benches/wires.spice`, and signoff's table marks every row "met", none of them "on the schematic".

Each bench runs at the five corners of the corner table below, and each row is judged at every corner unless it says otherwise. A figure is the worst over the corners, and "at" names its corner.

| Row | Limit | tt | Worst | At |
|---|---|---|---|---|
| ISNK1X on its load, tt only | 38 to 42 uA | 39.76 uA | | |
| worst ratio error, outputs on their loads | ±3% | −0.43% | −0.63% | ss_cold |
| ISNK1X ratio error, 0.45 V to VDD | ±3% | 0.32% | 0.67% | ff_cold |
| ISNK2X ratio error, 0.45 V to VDD | ±3% | 0.32% | 0.68% | ff_cold |
| ISNKH ratio error, 0.45 V to VDD | ±3% | 0.32% | 0.67% | ff_cold |
| ISRC3X ratio error, 0 V to VDD − 0.45 V | ±3% | −0.48% | −0.65% | ss_cold |
| core current, 1.62 and 1.98 V, −40 and 125 C | 16 to 100 uA | 31.9 to 50.4 uA | 26.2 and 67.3 uA | ff_cold, ss_hot |
| ISNK1X mismatch, mean ± 3σ of 200 seeds, 1.62 V, −40 C | ±5% | −3.50% | −3.58% | ss_cold |
| ISNK2X mismatch, same condition | ±5% | −3.38% | −3.45% | ss_cold |
| ISNKH mismatch, same condition | ±5% | −3.77% | −3.85% | ss_cold |
| ISRC3X mismatch, same condition | ±5% | −2.64% | −2.74% | ss_cold |
| least core current of 200 seeds, same condition | ≥ 16 uA | 31.0 uA | 25.4 uA | ff_cold |
| start-up after a 10 us ramp crosses 1.62 V | ≤ 20 us | 2.00 us | 5.66 us | ss_cold |
| start-up after a 1 ms ramp crosses 1.62 V | ≤ 20 us | 0 us | 0 us | every corner |
| start-up after PD release, PD asserted with the core running | ≤ 20 us | 2.68 us | 6.57 us | ss_cold |
| ISNK1X output resistance at 0.6 V | ≥ 2 MOhm | 6.8 MOhm | 4.8 MOhm | ff_hot |
| core current change, 1.62 to 1.98 V | ≤ 2% | 0.064% | 0.113% | ff_cold |
| supply current less the outputs, tt only | ≤ 210 uA | 160.6 uA | | |
| self-bias loop gain, peak | ≤ 0.8 | 0.56 | 0.61 | ss_hot |
| Verilog-A model against the transistors, ISNK1X | ≤ 3% | 0.083% | 0.135% | ff_cold |
| ISNK2X ratio error of the compiled model (the project's own row) | ±3% | −0.002% | −0.003% | ff_cold |

The core current is 39.78 uA at tt and 27 C. The mismatch rows run on the tt, ss_cold and ff_cold processes, and their worst is given. Of the stretch rows, the 0.5% line row is met (0.113% at ff_cold) and the 1.5 V Monte Carlo rows are met (worst −3.88% for ISNKH at ss_cold, least core current 25.4 uA). The mismatch figures moved by up to 0.17% against the run without the capacitors (c4fce3f) and 0.21% against the run of 62b2f70, because each capacitor's own mismatch draw shifts every seed's draws of the other devices, while the nominal ratio errors do not move. The same circuit, simulated again with two other draws of 200 seeds at ss_cold (`signoff sim signoff/sevmir.toml function --seed 2` and `--seed 3` on the CI clone of ffd1c6a, four leaves extracted, outside CI), read −3.97% and −3.68% for ISNK1X and −4.42% and −3.85% for ISNKH, against −3.58% and −3.85% in CI, so a 200-seed figure carries about ±0.3% of its own. A start-up figure of 0 us means that the core was already above 90% of its final current when VDD crossed 1.62 V. The schematic was last compared with the extracted leaves on the benches of commit f32047c, where only the supply rejection at 1 and 10 MHz moved by more than a tenth of its margin (design notes, "Supply rejection lost in the drawn bank").

The locked rows of the drawn cells, from the same CI run, each at the five corners and both supply and temperature ends (20 runs):

| Row | Configuration | What is extracted | Limit | Worst | At |
|---|---|---|---|---|---|
| `core_drawn`, core current | `sevmir_core.toml` | start-up and core | 16 to 100 uA | 26.2 and 67.3 uA | ff_cold and ss_hot |
| `bank_drawn`, worst ratio error of the four outputs | `sevmir_blocks.toml` | bias generator and bank | ±3% | −0.73% | ss_cold, −40 C, 1.62 V |
| `biasgen_drawn`, ISNK1X at 0.45 V and ISRC3X at VDD − 0.45 V | `sevmir_blocks.toml` | bias generator and bank | ±3% | −0.73% | ss_cold, −40 C, 1.62 V |
| `macro_drawn`, worst ratio error of the four outputs | `sevmir_macro.toml` | the whole macro | ±3% | −0.63% | ss_cold, −40 C, 1.62 V |

The `bank` and `edges` benches of `sevmir_blocks.toml` bring the start-up and core as schematics and no strap loads. `bank_drawn` reads 0.10% further from nominal than `function_ratio` at the same condition, and that difference was not looked into.

The project's own rows in `signoff/sevmir.toml` hold the settled readings, the outputs' start, the start-up peak, the supply rejection of all four outputs and the output noise at every corner. From the same CI run:

| Row | Limit | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| largest change of any output over the 2 us before the function bench reads them (`settled`, %) | ≤ 0.02 | 7.8e−7 | 1.8e−5 | 3.4e−7 | 9.7e−8 | 5.7e−6 |
| every output within 90% after a 10 us ramp crosses 1.62 V (`outputs_ramp`, us) | ≤ 20 | 10.6 | 15.0 | 8.2 | 8.9 | 12.8 |
| every output within 90% after a PD release (`outputs_release`, us) | ≤ 20 | 11.2 | 15.9 | 10.1 | 9.2 | 12.7 |
| largest output's peak over its final current, 10 us ramp (`powerup_peak`) | ≤ 2 (stretch 1.1) | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| the same after a PD release (`pdrelease_peak`) | ≤ 2 (stretch 1.1) | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| largest change of the four outputs per volt of VDD, DC (`psrr_dc`, %/V) | ≤ 1 | 0.32 | 0.60 | 0.40 | 0.22 | 0.50 |
| the same at 1 MHz (`psrr_1mhz`, %/V) | ≤ 5 (stretch 0.6) | 0.44 | 0.53 | 0.72 | 0.30 | 0.76 |
| the same at 10 MHz (`psrr_10mhz`, %/V) | ≤ 10 (stretch 6) | 1.13 | 1.55 | 0.88 | 0.76 | 1.49 |
| ISNK1X noise density at 10 kHz (`noise_1x_10k`, pA/√Hz) | ≤ 66.9 | 44.0 | 33.7 | 60.8 | 60.8 | 33.9 |
| ISNK1X noise, 1 kHz to 1 MHz (`noise_1x_rms`, nA rms) | ≤ 24.5 | 15.4 | 11.4 | 21.9 | 22.2 | 11.2 |
| ISRC3X noise density at 10 kHz (`noise_3x_10k`, pA/√Hz) | ≤ 213 | 131.6 | 99.9 | 193.0 | 191.5 | 101.7 |
| ISRC3X noise, 1 kHz to 1 MHz (`noise_3x_rms`, nA rms) | ≤ 65.9 | 38.9 | 28.1 | 59.1 | 59.8 | 28.1 |

The settled readings are also held at both supply and temperature ends of each corner (`settled_ends`, at most 1.8e−5%) and at every seed of the mismatch rows at 1.62 V and 1.5 V (`settled_mc` and `settled_mc15`, at most 2.3e−5% and 1.5e−4%). The noise limits are the worst corner's figures with a tenth to spare, so that a change that adds noise is seen. Both peak rows meet their stretch limit. The 10 MHz stretch row of the supply rejection is met at every corner. The 1 MHz stretch row is met at tt, ss_cold and ss_hot and missed at ff_hot (0.72 %/V, ISRC3X) and ff_cold (0.76 %/V, the sinks), and gates nothing.

### Supply rejection

At 1 MHz the outputs used to carry the core's own current ripple: the two cascode drains that cross between the core's NMOS and PMOS sides (M2's cascodes on VBP, M4c on VBN) inject a current through their junctions and overlaps, and the self-bias loop gains it. Inside the bank ISRC3X's cascodes do the same into its output. A decoupling capacitor cannot stop an injected current, so small capacitors inject the opposite one: 16 PMOS fingers of 2/3 um from vd2 to VDD in the core and NMOS fingers to VSS on ps1 to ps3 (3 of 1/1 um each) in the bank, 105 um² of gate in all. A VDD plate of metal1 lies over the bank's filter capacitors, and VDD guards on metal2 and metal3 run beside the lines of the filtered PMOS gates vbpf and vcpf, which Magic's extraction had coupled to VSS by 2.77 and 6.9 fF (extracted bank of 62b2f70; 0.52 and 2.15 fF in that of ffd1c6a): at ss_cold each fF on vbpf moved ISRC3X by about 0.16 %/V at 1 MHz (psrr bench on a copy of the extracted netlist with the couplings taken out). Every cell keeps its outline. The finger counts were set on the extracted leaves at the five corners (design notes). The reference's cascode injects into VBB too, and a capacitor on its source pr used to cancel that, but with the guards in place the core's capacitor alone gave the lower worst corner, so pr has none.

| Worst output, %/V of VDD | DC | 1 MHz | 10 MHz |
|---|---|---|---|
| before, CI run of 7341791, worst corner, four leaves extracted | 0.60 | 3.75 | 8.44 |
| first capacitors, CI run of 62b2f70, worst corner, four leaves extracted | 0.60 | 1.22 | 1.89 |
| now, CI run of ffd1c6a, worst corner, four leaves extracted | 0.60 | 0.76 | 1.55 |
| now, tt, the same run | 0.32 | 0.44 | 1.13 |
| the public SKY130 beta multiplier of the stretch rows, tt (its recorded figures, not simulated here) | 0.15 | 0.63 | 6.0 |
| worst of the 33 crossings (`make rejection`, four leaves extracted) | 0.77 | 1.91 | 1.86 |
| worst of 30 seeds at ss_cold (`make rejection`, four leaves extracted) | 0.63 | 0.58 | 1.60 |

The 10 MHz stretch row is met everywhere. The 1 MHz one is met at tt, ss_cold and ss_hot and missed at ff_hot and ff_cold, and it stays pending: the sinks carry the core's ripple, whose null lies at fewer core fingers at ff_cold than at ff_hot, and ISRC3X keeps its units' own drain ripple, which also reaches vbpf through their gate-drain overlap. Over the crossings the worst are the four with 1.62 V, the low resistor corner and a slow NMOS (0.95 to 1.91 %/V at 1 MHz), where the core runs at up to 67 uA and M2's cascodes come within 14 mV of leaving saturation (operating point of the psrr bench at sf_hot_lo_rlow, four leaves extracted); elsewhere the crossings read at most 0.80 %/V. The crossings and seeds are in `doc/rejection_spread.rst`, from `make rejection` on 2026-12-26 with the drawn cells of ffd1c6a (outside CI).

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.62 V | −40 C | high |
| ff_hot | ff | 1.62 V | 125 C | low |
| ss_hot | ss | 1.98 V | 125 C | low |
| ff_cold | ff | 1.98 V | −40 C | high |

DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction pass on every leaf (`signoff/sevmir_core.toml`, `signoff/sevmir_blocks.toml`) and on the assembled macro (`signoff/sevmir_macro.toml`), in the same CI run:

| Cell | Bounding box (GDS) | Area (signoff) |
|---|---|---|
| `sevmir_startup` | 73.13 × 82.40 um | 6,026 um² |
| `sevmir_core` | 67.00 × 194.53 um | 13,033 um² |
| `sevmir_biasgen` | 42.10 × 154.83 um | 6,518 um² |
| `sevmir_bank` | 110.13 × 236.13 um | 26,003 um² |
| `sevmir` (the macro) | 225.00 × 241.20 um | 54,270 um² |

The layout script prints the centroids of its own placement, and every pair is at offset (0, 0): M1 and M2 at (33.600, 35.415) um and M3 and M4 at (33.600, 166.680) um in the core, and in the bank ISNK1X, ISNK2X and ISNKH against the NMOS reference at (80.000, 17.500) um and ISRC3X against xpr at (56.000, 166.680) um. The bias generator's copies stand side by side, xmma 6 um right of xma and xmlc 6 um left of it. Plots of the drawn core and of the whole macro are `doc/sevmir_core_layout.png` and `doc/sevmir_layout.png`, and the datasheet gives the macro's pins. The worst VDD drop between two PMOS mirror sources, worked out from the drawn straps, is 48 uV at the largest current (design notes).

Every short bench (function, powerup, pdrelease, ratio, rout, line, psrr) was run earlier on the schematic at all 33 crossings of the specification's ranges (`make crossings`, outside CI), with the bias generator and bank as they were before they were drawn, and the table is `doc/crossings.rst`. It was not run again on this revision.

The model rows come from the model bench, which fits `model/sevmir.va` at each corner to transistor runs of the macro with the four leaves extracted and compares the compiled model with them (`doc/datasheet.rst`, section Model).

The datasheet is `doc/datasheet.rst`. What is not met or not built is listed in `signoff/pending`, which CI prints: the supply rejection's stretch row at 1 MHz of each macro, and the parts of the trimmed variant (below) that are not built yet. All four configurations of `sevmir` end in `SIGNOFF PASS`, and every planted fault was caught in that run. In the CI run of 10df8d0 all four end in `SIGNOFF PASS` again, and so does the variant's `signoff/sevmir_trim.toml`. The design review is kept in `doc/design_review.rst`, and the failures met while designing in `doc/design_notes.rst`.

CI's budget is CPU time, at most 180 core-minutes of user and system time on a clean clone, so that a 2-core machine runs it in about 90 min against CI's limit of 120 min. The last CI run, of commit 10df8d0, with the variant's repaired compensation and its new rows, took 17 min 11 s on 8 cores with 102.0 min of user and 5.2 min of system time, 107.2 core-minutes in all (GNU time around `.ci/run`, with an empty HOME), which leaves about 73 core-minutes. Its wall time went to the Python setup, the tests, the layout and the register's compilation (12 s), `signoff run` of `sevmir.toml` (7 min 3 s, of which 318 s for the benches and 105 s for the planted faults), `sevmir_blocks.toml` (32 s), `sevmir_core.toml` (13 s), `sevmir_macro.toml` (34 s) and `sevmir_trim.toml` (8 min 36 s, of which 484 s for the benches and 32 s for the planted faults), from the times of the run's folders. The run of ffd1c6a took 16 min 33 s with 97.7 core-minutes, and a run of 5200070, the same circuit without the compensation's capacitor, 15 min 22 s with 95.1 core-minutes. Why the last run took 12 core-minutes more than that one was not looked into: the variant gained one capacitor, and the machine's own speed between the runs was not measured. Most of the CPU time is the 1,200 mismatch decks of `sevmir`, about 1.4 core-seconds each (ngspice and its post script, one function deck at ss_cold, measured before the capacitors), the 260 seeds of the trim search, about 9 core-seconds each, and the variant's 200 mismatch decks at ss_cold, about 3 core-seconds each (ngspice alone on one deck, timed once outside CI).

## Trimmed variant

`sevmir_trim` is for clients that want a fixed current rather than a fixed gm. The constant-gm law moves the core current by +58% from −40 to 125 C at tt, which no trim can remove, so the variant adds to a copy of the core current a current that falls with temperature, in the proportion that cancels the first-order term, and trims the sum at 27 C and 1.8 V with a 6-bit code. Its clients then get a current that is flat over temperature, and so a gm that falls with mobility as it warms. `sevmir` itself is unchanged.

```
 start-up ─┌──────────┐ VBP, VCP, VCM ┌──────────┐
           │   core   │◄─────────────►│ bias gen │  (as in sevmir, inner nets here)
           └──────────┘               └──────────┘
                │ VBN (NMOS copies)
                ▼
           ┌──────────────┐ VBPT ┌──────────────┐ VCN, VCP ┌──────────┐
           │ sevmir_ztc   │─────►│sevmir_trimbias│────────►│   bank   │──► outputs, VCN, VCP
           │ CTAT + DAC   │      └──────────────┘          └──────────┘
           └──────▲───────┘
             TRIM0 to TRIM5
```

The core, its start-up and its bias generator stay on VBP and VCP, so loading a code moves nothing in the core. In `sevmir_ztc` a copy of the core current (xmt, six NMOS fingers of 4.24/9 um, about 16 uA at tt) sinks a node g that is fed from VDD by a PMOS diode (xmc, sixteen fingers of 10/2 um) and a resistor (rc, four res_high_po 0.35 um segments of 41.9 um, about 170 kOhm) in parallel, so rc carries VSG/rc, which falls as VSG does when hot, and the diode carries the rest. A PTAT copy of fifteen of xmt's fingers (xmp) sinks the VBPT diode node and xmcc, twice xmc, takes twice xmc's current off it, so the diode carries (a − 2)·I + 2·VSG/rc with a = 2.5. xmt and xmp are cascoded on the constant-gm bias generator's VCN, because g and VBPT follow VDD, and a MiM capacitor of 7.5 × 7.5 um from g to VSS cancels part of the supply ripple that reaches the diode near 1 MHz. The cell has no loop of its own. The VBPT diode is a wide-swing cascoded PMOS diode of three 50/1 um fingers, as the bank's units are drawn, with six switched bits of 2^k fingers of 4/2 um in parallel, so each output goes as 1/(75 + code) and the LSB is 1.3% at code 0 and 0.7% at code 63. `sevmir_trimbias` makes the bank's cascode gates from VBPT with three 5 uA branches, half of the constant-gm bias generator's, and these are the variant's VCN and VCP. Its VCP branch runs from an uncascoded copy on VBPT, so it needs no kick of its own, and the start-up's kick is not brought out of `sevmir_startup`. The variant's new blocks are not drawn yet, and every device has the finger geometry that it will have.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS, PD, ISNK1X, ISNK2X, ISNKH, ISRC3X, VCN, VCP | as `sevmir` | in the same order, the outputs trimmed to 40, 80, 20 and 120 uA |
| TRIM0 to TRIM5 | input, CMOS levels of VDD | trim code, TRIM5 the most significant bit; code 63 gives the least current |

The subcircuit is `sevmir_trim VDD VSS PD ISNK1X ISNK2X ISNKH ISRC3X VCN VCP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5` in `spice/sevmir_trim.spice`. Its benches set the code as static levels, except the trim load bench, which loads it through the trim register below.

The trim bench (`benches/trim.py`, a command bench) powers the variant up at code 32 at 27 C and 1.8 V, reads ISNK1X, computes the code from the DAC's law, and runs that code and its two neighbours in one transient, keeping the one nearest 40 uA. It then powers up at that code at −40 and at 125 C, each at 1.62 V and stepped to 1.98 V once settled. That is four ngspice runs a corner or seed.

The variant's rows are the project's own, in `signoff/sevmir_trim.toml`. Their figures come from `.ci/run` on a clean clone of commit 10df8d0 on 2026-12-26, with the four leaves shared with `sevmir` extracted (capacitance only) and `sevmir_ztc` and `sevmir_trimbias` on their schematics, so signoff marks them "met on the schematic". The variant's top cell is not drawn, so its benches carry no strap loads. Each row runs at the five corners unless it says otherwise, and a figure is the worst over them.

| Row | Limit | tt | Worst | At |
|---|---|---|---|---|
| ISNK1X after the trim, farthest from 40 uA of 27 C and both supply and temperature ends (`trim_core`) | 38 to 42 uA | 39.59 uA | 38.84 uA | ss_hot, −40 C, 1.62 V |
| the same over 200 mismatch seeds at the tt process (`trim_mc`) | 38 to 42 uA | | 39.08 uA | seed 77 |
| the same over 30 seeds each at the ff_cold and ss_hot processes (`trim_core_mc`) | 38 to 42 uA | | 38.73 uA | ss_hot, seed 11 |
| the same within 3% (`trim_core_stretch`, stretch) | 38.8 to 41.2 uA | 39.59 uA | 38.84 uA | ss_hot |
| codes to spare at the nearer end of the DAC (`trim_range`) | ≥ 2 | 25 | 8 | ff_cold |
| the same over 30 seeds each at the ff_cold and ss_hot processes (`trim_range_mc`) | ≥ 2 | | 6 | ff_cold, seed 12 |
| ISNK1X at 27 C after the trim against 40 uA (`trim_step`) | ±0.75% | 0.38% | 0.38% | tt and ff_hot |
| the same over the 200 seeds of `trim_mc` (`trim_step_mc`) | ±0.75% | | 0.56% | seed 26 |
| LSB at the trimmed code (`trim_lsb`) | ≤ 1.5% | 0.99% | 1.17% | ss_cold |
| ISNK2X, ISNKH and ISRC3X against ISNK1X on their loads, code 32 (`trim_ratio`) | ±3% | −0.40% | −0.53% | ss_cold |
| ISNK2X against ISNK1X, 0.45 V to VDD (`trim_ratio_2x`) | ±3% | 0.34% | 0.60% | ff_cold |
| ISNKH against ISNK1X, 0.45 V to VDD (`trim_ratio_half`) | ±3% | 0.34% | 0.60% | ff_cold |
| ISRC3X against ISNK1X, 0 V to VDD − 0.45 V (`trim_ratio_3x`) | ±3% | −0.46% | −0.55% | ss_cold |
| ISNK2X, ISNKH and ISRC3X against ISNK1X, mean and 3σ of 200 seeds at the ss_cold process, 1.62 V, −40 C, code 32 (`trim_mc_2x`, `trim_mc_half`, `trim_mc_3x`) | ±5% | | 2.03%, −2.48%, −3.61% | ss_cold |
| least ISNK1X of those seeds (`trim_mc_start`) | ≥ 16 uA | | 31.1 uA | seed 124 |
| ISNK1X within 90% after a 10 us ramp crosses 1.62 V, codes 0, 32 and 63 (`trim_ramp`) | ≤ 20 us | 7.73 us | 10.85 us | ss_cold, code 0 |
| the same after a 1 ms ramp (`trim_ramp_1ms`) | ≤ 20 us | 0 us | 0 us | every corner and code |
| ISNK1X within 90% after PD release, codes 0, 32 and 63 (`trim_release`) | ≤ 20 us | 8.48 us | 11.85 us | ss_cold, code 0 |
| largest output's peak over its final current after a 10 us ramp, a 1 ms ramp and a PD release (`trim_ramp_peak`, `trim_ramp_1ms_peak`, `trim_release_peak`) | ≤ 2 (stretch 1.1) | 1.00 | 1.05 | ff_hot, 1 ms ramp, code 63 |
| ISNK1X change from 1.62 to 1.98 V at 27 C, code 32 (`trim_line`) | ≤ 2% (stretch 0.5%) | 0.11% | 0.12% | ff_cold |
| ISNK1X output resistance at 0.6 V, code 32 (`trim_rout`) | ≥ 2 MOhm | 7.5 MOhm | 6.3 MOhm | ff_hot |
| largest change of the four outputs per volt of VDD at DC, codes 0, 32 and 63 (`trim_psrr_dc`) | ≤ 1 %/V | 0.43 %/V | 0.68 %/V | ss_cold, code 63 |
| the same at 1 MHz (`trim_psrr_1mhz`) | ≤ 5 %/V (stretch 0.6) | 0.43 %/V | 0.76 %/V | ff_hot, code 63 |
| the same at 10 MHz (`trim_psrr_10mhz`) | ≤ 10 %/V (stretch 6) | 2.91 %/V | 3.27 %/V | ss_cold, code 63 |
| ISNK1X noise density at 10 kHz, code 32 (`trim_noise_1x_10k`) | ≤ 54.5 pA/√Hz | 43.6 | 49.5 | ss_hot |
| ISNK1X noise, 1 kHz to 1 MHz (`trim_noise_1x_rms`) | ≤ 20.1 nA rms | 15.4 | 18.2 | ss_hot |
| ISRC3X noise density at 10 kHz (`trim_noise_3x_10k`) | ≤ 166.5 pA/√Hz | 129.6 | 151.3 | ss_hot |
| ISRC3X noise, 1 kHz to 1 MHz (`trim_noise_3x_rms`) | ≤ 52.3 nA rms | 38.3 | 47.5 | ss_hot |
| supply current less the outputs at code 0, tt only (`trim_supply`) | ≤ 260 uA | 250.1 uA | | |
| the same at the trimmed code, code 25 (`trim_supply_trimmed`) | ≤ 260 uA | 231.7 uA | | |
| drift of any output before the function bench's reading (`trim_function_settled`), and of ISNK1X before the search's readings (`trim_settled`) | ≤ 0.02% | 7.4e−6% | 1.8e−5% | ff_cold |

The psrr bench reads the four outputs from an operating point that it checks first: ISNK1X above 16 uA, every sink from 0.45 V to VDD and the source from 0 to VDD − 0.45 V. Its trim code rides on the macro's VDD, as the trim register's outputs do. The noise limits are the worst corner's figures with a tenth to spare, as the constant-gm macro's are. Every stretch row is met but the 1 MHz rejection, which reads 0.25 to 0.76 %/V over the corners and codes and stands in `signoff/pending` after five recorded attempts (design notes). The rejection at DC, 1 and 10 MHz was 0.34 to 3.64, 0.40 to 1.38 and 0.95 to 1.84 %/V before the compensation's repairs (psrr bench on the circuit of e37b95a with the trim code on VDD, `signoff sim` outside CI, the shared leaves extracted and the new blocks on their schematics), the worst at DC on ISNK1X at ff_hot, where the uncascoded xmt and xmp followed VDD.

The search's code and where each corner's worst deviation falls (trim bench, the same CI run):

| Corner | Code | ISNK1X at 27 C, 1.8 V | LSB | Worst deviation from 40 uA | At |
|---|---|---|---|---|---|
| tt | 25 | 40.15 uA | 0.99% | −1.02% | 125 C, 1.62 V |
| ss_cold | 12 | 40.15 uA | 1.17% | −2.25% | 125 C, 1.62 V |
| ff_hot | 46 | 40.15 uA | 0.81% | −2.22% | −40 C, 1.62 V |
| ss_hot | 51 | 39.93 uA | 0.80% | −2.91% | −40 C, 1.62 V |
| ff_cold | 8 | 40.08 uA | 1.17% | −2.18% | 125 C, 1.62 V |

The high-resistor corners lose current when hot and the low-resistor corners when cold, because the PTAT term goes as 1/R² and the CTAT term as 1/R, and the trim removes only the 27 C value. The code's spread over mismatch, from the same run:

| Process | Seeds | Nominal code | Codes over the seeds | σ | Spare codes at the nearer end, nominal and least |
|---|---|---|---|---|---|
| tt | 200 | 25 | 21 to 29 | 1.53 | 25 and 21 |
| ff_cold | 30 | 8 | 6 to 10 | 1.16 | 8 and 6 |
| ss_hot | 30 | 51 | 48 to 53 | 1.65 | 12 and 10 |

Each process's nominal code keeps more than 4σ of its own spread to the nearer end (4.6 codes at ff_cold, 6.6 at ss_hot), so six bits from an offset of 75 serve. Over the 200 seeds at tt the worst deviation ranged from −0.72 to −2.29% (mean −1.49%, σ 0.33%). The search takes four ngspice runs a seed, about 9 core-seconds (one seed timed once outside CI with the netlist of the CI run of 20cd82f). `make trim-codes` runs every code at −40, 27 and 125 C at each corner, outside CI, and its table is `doc/trim_codes.rst`. The planted fault `trim_bit5_doubled` (bit 5 drawn with twice its fingers) fails `trim_core` in the same run.

The variant's model and its datasheet section are not built yet and stand in `signoff/pending`, as does the drawing of `sevmir_ztc` and `sevmir_trimbias`.

### Trim register

In a product the code comes from `sevmir_trimreg` (`rtl/sevmir_trimreg.sv`), a 6-bit serial register placed beside the macro and hardened with sky130hd standard cells. A shift register takes SDI on each rising edge of SCK, most significant bit first, and a rising edge of LOAD copies it into the trim latch that drives TRIM0 to TRIM5. The latch holds its code while the next one is shifted in, so the DAC sees one step per load. The register runs on the macro's VDD, so its outputs drive TRIM0 to TRIM5 directly.

| Port | Direction | Function |
|---|---|---|
| SCK | input | shift clock, idle low, at most 10 MHz |
| SDI | input | trim data, most significant bit first, sampled on the rising edge of SCK; it may change up to 20 ns after SCK falls |
| LOAD | input | a rising edge, at least one SCK period after the last SCK edge, copies the shift register into the trim latch |
| RSTN | input | low sets both registers to code 32 at once; it must be held low through power-up, since the latch holds no known code before it |
| TRIM[5:0] | output | trim code to TRIM0 to TRIM5 of `sevmir_trim` |

Three benches of `signoff/sevmir_trim.toml` carry the register, and their figures come from `.ci/run` on a clean clone of commit 10df8d0 on 2026-12-26. The `logic` bench runs a self-checking Icarus testbench (`benches/trimreg_tb.sv`): reset with every output checked for unknown levels, codes 0, 32 and 63 and a walking one, a shift with no LOAD, a LOAD after three of six bits, and a reset while running. It made 42 checks with no failure, and the planted fault `trimreg_load_falling` (the latch on the falling edge of LOAD) failed it. The `flow` bench (`flow/run_flow.py`, `make flow`) hardens the register with the stock OpenROAD flow on sky130hd in a 50 × 50 um die and times the routed result at each Liberty corner with a 5% cell derate both ways. The trim load bench (`benches/trim_load.sp`) runs the same RTL in Icarus inside ngspice through `d_cosim` against the variant's transistors. It holds RSTN low through the 10 us ramp and loads codes 0, 32 and 63 through SCK, SDI and LOAD at 10 MHz, with a second macro held at code 32 as levels beside it. The register's outputs drive TRIM0 to TRIM5 through the kit's sky130_fd_sc_hd__buf_2 cells, as transistors from its SPICE netlist on the macro's VDD, and the bench reads the loaded code at the pins.

| Figure (`flow` bench) | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|
| worst setup and recovery slack | 29.81 ns | 29.88 ns |
| worst hold and removal slack | 0.62 ns | 0.20 ns |

The routed register has 44 cells (12 flip-flops, 16 tap cells, 8 clock buffers and 8 port buffers) in 493 um² of cell area, with no routing DRC or antenna violation. The flow takes about a minute of CPU time.

| Corner | ISNK1X, code 0 loaded | code 32 loaded | code 63 loaded | code 32 against static levels |
|---|---|---|---|---|
| tt | 53.49 uA | 37.54 uA | 29.16 uA | +0.00002% |
| ss_cold | 46.98 uA | 32.48 uA | 25.05 uA | +0.0001% |
| ff_hot | 64.98 uA | 45.61 uA | 35.32 uA | −0.000003% |
| ss_hot | 68.35 uA | 47.49 uA | 36.58 uA | −0.000004% |
| ff_cold | 44.40 uA | 31.27 uA | 24.35 uA | +0.0002% |

The loaded codes fall in the order of the DAC's law at every corner, with the smaller step at least 6.9 uA (`trim_load_order`, ff_cold), and code 32 loaded through the register agrees with the static levels within 0.1% (`trim_load_mid`). The trim load bench takes about 13 core-seconds a corner (ngspice alone at tt and ff_hot, timed once outside CI) and the flow about a minute of CPU time (the flow bench's own figure, 67.1 s in that run).

## Use

The project needs ngspice (45 was used, with its XSPICE code models and the `ivlng` interface to Icarus), OpenVAF (the model), Magic, Netgen and KLayout (the layout, its DRC, LVS and extraction), Icarus Verilog built with its `libvvp` library (the trim register's testbench and `d_cosim`), Yosys and OpenROAD with the stock OpenROAD flow under `$FLOW_HOME` (the trim register's flow), Python 3 with its `venv` module (Debian's `python3-venv`), GNU make, and `signoff`, the sign-off tool of this design flow, which judges the benches against the specification's limits and runs DRC, LVS and extraction on the drawn cells. The SKY130 PDK must be under `$PDK_ROOT` (sky130A). Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

```
make function    # the function bench at tt, on the four drawn leaves
make test        # the measurement tests (pytest, in build/venv)
```

Both commands first make a virtual environment in `build/venv` with the first `python3` in `PATH` and install the packages of `requirements.txt` into it (`make setup` does only that). `make function` also builds the layout with Magic. Every Python step of the Makefile, of CI and of the sign-off configuration runs in that environment, because a distribution's own Python refuses pip installs. Run `make setup` once before calling `signoff` by hand. `make plots` adds matplotlib (`doc/requirements.txt`) to the same environment, and only `make layout-plot` runs another Python, `$PYTHON_EXE`, which must have KLayout's module.

`make bench BENCH=ratio CORNER=ss_hot` runs any one bench at one corner, `make model` compiles the Verilog-A model into `build/model/`, `make cosim` compiles the trim register for `d_cosim` into `build/logic/`, `make flow` hardens it with the OpenROAD flow into `build/flow/`, `make layout` draws the four leaves and the top cell into `build/layout/`, `make layout-plot` redraws `doc/sevmir_core_layout.png` and `doc/sevmir_layout.png`, `make signoff` runs every sign-off configuration, `make plots` redraws the datasheet's plots and its table of characteristics from the last `make signoff`, and `make ci` runs what CI runs (`.ci/run`). Outside CI, `make crossings` rewrites `doc/crossings.rst`, `make trim-codes` rewrites `doc/trim_codes.rst` (every trim code of the variant at −40, 27 and 125 C at each corner), and `make fingers` compares the mismatch of an `nf=8` PMOS unit with repeated fingers and a wide device (figures in `doc/design_notes.rst`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | the top cell `sevmir` and its four blocks, and the trimmed variant's top cell `sevmir_trim` with its two blocks of its own |
| `benches/` | ngspice testbenches (one per bench of `signoff/sevmir.toml`, `core.sp`, `outputs.sp` and `edges.sp` for the drawn leaves and macro), the model bench (`model.py`), the client loads (`loads.spice`), the top cell's strap loads (`wires.spice`), the post-processing scripts, and the trimmed variant's benches (`trim_*.sp`, the static code `trimcode.spice`, the trim search `trim.py`, the trim register's testbench `trimreg_tb.sv` with `logic.sh`, and its wrapper for `d_cosim`) |
| `sevmir_meas/` | measurement code: raw-file reader, compliance window and worst pick, settling time, bench figures, the model fit |
| `tests/` | pytest tests of the measurement code, their cases in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (`sevmir.toml` for the specification's rows, `sevmir_core.toml`, `sevmir_blocks.toml` and `sevmir_macro.toml` for the drawn cells, `sevmir_trim.toml` for the trimmed variant), their locked limits and the pending list |
| `model/` | the Verilog-A model |
| `rtl/` | the trim register in SystemVerilog |
| `flow/` | the trim register's OpenROAD flow on sky130hd (design configuration, constraints and the script of the flow bench) |
| `layout/` | the Magic scripts that draw the leaves (`sevmir_layout.tcl`: start-up and core; `sevmir_macro.tcl`: bias generator, bank and top cell), and the script of the layout plots |
| `sweeps/` | runs outside CI: the crossings, the finger comparison and every trim code of the variant |
| `doc/` | datasheet and its plots (`plots.py`), design review, design notes, the crossings and trim-code tables and the layout plot |
