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

M1 is one NMOS unit and M2 eight, with the resistor in M2's source. A cascoded PMOS mirror forces equal branch currents, so that in strong inversion I = 2(1 − 1/√K)²/(μCox·(W/L)·R²) with K = 8. Each M2 unit has an NMOS cascode whose gate VCM tracks V(vr), so that M2's drain no longer follows VDD through VBP. The start-up senses a cascoded copy of the core current and, until that current flows, lifts VBN and VCM and pulls VCP down, each by a fraction of a microamp, so that the loop grows to its own level without overshoot. The bias generator makes the wide-swing cascode gates VCN and VCP and the core's VCM from four 10 uA branches, and the bank copies the core's PMOS unit into every output. The bank's four gate nets reach its output devices through RC filters of 100 or 200 kOhm into 5 or 10 pF MOS capacitors, which keep supply ripple above some tens of kilohertz off the outputs, and ISRC3X has small cascodes (50/0.5 um) so that little capacitance couples its output to VDD. Every PMOS mirror unit on VBP is built of 50 um fingers, as M3 and M4 are drawn.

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

The start-up and the core are drawn (`layout/sevmir_layout.tcl`); the bias generator and the bank are schematics. Each figure below comes from one of two runs made on 2026-12-25, on the same netlists apart from the two drawn cells:

- **extracted**: `.ci/run` on a clean clone of commit 8261382 with an empty HOME and the distribution's python3 first in PATH, whose `signoff run signoff/sevmir.toml` has the start-up and core extracted by Magic (capacitance only). The decks it simulated hold those two cells as extracted; signoff's own table marks every row "met on the schematic".
- **schematic**: `signoff sim signoff/sevmir.toml function ratio rout line powerup pdrelease loop psrr --schematic --samples 0`, every bench but the model's on the schematics of all four blocks, without the mismatch rows. The mismatch rows were not run on the schematic of this revision, and their cells say so.

Each bench runs at the five corners of the third table, and each row is judged at every corner unless it says otherwise. "Worst" is the worst value over those corners, and "at" names the corner of the extracted worst. Only `psrr_1mhz` moved by more than a tenth of its margin between the two columns (design notes, "Supply rejection lost above 20 kHz").

| Row | Limit | tt, schematic | tt, extracted | Worst, schematic | Worst, extracted | At |
|---|---|---|---|---|---|---|
| ISNK1X on its load, tt only | 38 to 42 uA | 39.76 uA | 39.76 uA | | | |
| worst ratio error, outputs on their loads | ±3% | −0.43% | −0.43% | −0.66% | −0.56% | ss_cold |
| ISNK1X ratio error, 0.45 V to VDD | ±3% | 0.32% | 0.32% | 0.67% | 0.57% | ff_cold |
| ISNK2X ratio error, 0.45 V to VDD | ±3% | 0.32% | 0.32% | 0.68% | 0.58% | ff_cold |
| ISNKH ratio error, 0.45 V to VDD | ±3% | 0.32% | 0.32% | 0.67% | 0.57% | ff_cold |
| ISRC3X ratio error, 0 V to VDD − 0.45 V | ±3% | −0.48% | −0.48% | −0.74% | −0.70% | ss_cold |
| core current, 1.62 and 1.98 V, −40 and 125 C | 16 to 100 uA | 31.9 to 50.4 uA | 31.9 to 50.4 uA | 26.2 and 67.3 uA | 26.2 and 67.3 uA | ff_cold, ss_hot |
| ISNK1X mismatch, mean ± 3σ of 200 seeds, 1.62 V, −40 C | ±5% | not run | −3.61% | not run | −3.75% | ff_cold |
| ISNK2X mismatch, same condition | ±5% | not run | −3.44% | not run | −3.58% | ff_cold |
| ISNKH mismatch, same condition | ±5% | not run | −3.95% | not run | −4.11% | ff_cold |
| ISRC3X mismatch, same condition | ±5% | not run | −2.83% | not run | −2.91% | ff_cold |
| least core current of 200 seeds, same condition | ≥ 16 uA | | | not run | 25.5 uA | ff_cold |
| start-up after a 10 us ramp crosses 1.62 V | ≤ 20 us | 1.71 us | 1.83 us | 4.90 us | 5.22 us | ss_cold |
| start-up after a 1 ms ramp crosses 1.62 V | ≤ 20 us | 0 us | 0 us | 0 us | 0 us | every corner |
| start-up after PD release | ≤ 20 us | 2.51 us | 2.64 us | 6.25 us | 6.50 us | ss_cold |
| ISNK1X output resistance at 0.6 V | ≥ 2 MOhm | 6.8 MOhm | 6.8 MOhm | 4.8 MOhm | 4.8 MOhm | ff_hot |
| core current change, 1.62 to 1.98 V | ≤ 2% | 0.064% | 0.064% | 0.113% | 0.114% | ff_cold |
| supply current less the outputs, tt only | ≤ 210 uA | 160.6 uA | 160.6 uA | | | |
| self-bias loop gain, peak | ≤ 0.8 | 0.58 | 0.56 | 0.59 | 0.59 | ss_hot |
| Verilog-A model against the transistors, ISNK1X | ≤ 3% | not run | 0.083% | not run | 0.128% | ss_hot |
| ISNK2X ratio error of the compiled model (the project's own row) | ±3% | not run | −0.002% | not run | −0.003% | ff_cold |

The core current is 39.77 uA at tt and 27 C. The mismatch rows run on the tt, ss_cold and ff_cold processes, and their worst is given. Of the stretch rows, the 0.5% line row is met (0.114% at ff_cold, extracted) and the 1.5 V Monte Carlo rows are met (extracted: worst −4.14% for ISNKH at ff_cold, least core current 25.5 uA). A start-up figure of 0 us means that the core was already above 90% of its final current when VDD crossed 1.62 V. The loop gain now keeps M2's gate load on VBN (a replica in the loop bench), which raised its tt figure from 0.54 to 0.56.

The project's own rows in `signoff/sevmir.toml` hold the start-up peak and the supply rejection, at every corner. The extracted figures, from the same CI run:

| Row | Limit | tt | ss_cold | ff_hot | ss_hot | ff_cold | Worst, schematic |
|---|---|---|---|---|---|---|---|
| largest output's peak over its final current, 10 us ramp (`powerup_peak`) | ≤ 2 (stretch 1.1) | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| the same after a PD release (`pdrelease_peak`) | ≤ 2 (stretch 1.1) | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| worse of ISNK1X and ISRC3X per volt of VDD, DC (`psrr_dc`) | ≤ 1 %/V | 0.32 | 0.60 | 0.40 | 0.22 | 0.50 | 0.60 |
| the same at 1 MHz (`psrr_1mhz`) | ≤ 5 %/V (stretch 0.6) | 2.04 | 3.13 | 1.97 | 1.59 | 2.43 | 2.87 |
| the same at 10 MHz (`psrr_10mhz`) | ≤ 10 %/V (stretch 6) | 4.04 | 7.14 | 2.45 | 2.32 | 5.52 | 7.22 |

Both peak rows meet their stretch limit. The supply rejection stretch rows are missed, at every corner at 1 MHz and at ss_cold at 10 MHz, and gate nothing. Before these repairs the peaks were 2.6 to 10.7 and the rejection 11 to 27 %/V at 1 MHz and 40 to 82 %/V at 10 MHz (design notes). After a 10 us ramp every output is within 90% of its final current 14.1 us after VDD crosses 1.62 V, and 15.4 us after a PD release, at worst (ss_cold, `t_outputs_us` of the two benches).

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.62 V | −40 C | high |
| ff_hot | ff | 1.62 V | 125 C | low |
| ss_hot | ss | 1.98 V | 125 C | low |
| ff_cold | ff | 1.98 V | −40 C | high |

The drawn cells, from `signoff run signoff/sevmir_core.toml` in the same CI run (DRC, LVS, extraction and the `core_drawn` row, the core current of the extracted start-up and core after a VDD ramp: 26.2 to 67.3 uA over the five corners, against 16 to 100 uA):

| Cell | Bounding box (GDS) | Area (signoff) |
|---|---|---|
| `sevmir_startup` | 73.13 × 82.12 um | 6,005 um² |
| `sevmir_core` | 67.00 × 194.53 um | 13,033 um² |

The start-up grew from 3,862 um² by the column of three 0.5/20 um kick devices. The bank's four filters, still schematic, hold 4,200 um² of MOS gate and 700 um of 0.35 um res_high_po.

The layout script prints the centroids of its own placement: M1 and M2 both at (33.600, 35.415) um and M3 and M4 both at (33.600, 166.680) um, offset (0, 0) for both pairs. A plot of the drawn core is `doc/sevmir_core_layout.png`.

Every short bench (function, powerup, pdrelease, ratio, rout, line, psrr) was also run on the schematic at all 33 crossings of the specification's ranges (`make crossings`, outside CI), with their rows judged by signoff at each crossing. Every crossing met every row but the stretch rows of the supply rejection, and the table is `doc/crossings.rst`.

The model rows come from the model bench, which fits `model/sevmir.va` at each corner to transistor runs of the macro with the extracted core and compares the compiled model with them (`doc/datasheet.rst`, section Model).

The datasheet is `doc/datasheet.rst`. What is not built yet, or not met, is listed in `signoff/pending`, which CI prints. It holds the drawn bias generator and bank (`sevmir_blocks`) and the drawn top cell (`sevmir_macro`), whose locked limits are in `signoff/` but have no configuration yet, and the two supply rejection stretch rows that are missed. Both configurations end in `SIGNOFF PASS`. The design review is kept in `doc/design_review.rst`, and the failures met while designing in `doc/design_notes.rst`.

## Use

The project needs ngspice (45 was used), OpenVAF (the model), Magic, Netgen and KLayout (the layout, its DRC, LVS and extraction), Python 3 with its `venv` module (Debian's `python3-venv`), GNU make, and `signoff`, the sign-off tool of this design flow, which judges the benches against the specification's limits and runs DRC, LVS and extraction on the drawn cells. The SKY130 PDK must be under `$PDK_ROOT` (sky130A). Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

```
make function    # the function bench at tt, on the drawn start-up and core
make test        # the measurement tests (pytest, in build/venv)
```

Both commands first make a virtual environment in `build/venv` with the first `python3` in `PATH` and install the packages of `requirements.txt` into it (`make setup` does only that). `make function` also builds the layout with Magic. Every Python step of the Makefile, of CI and of the sign-off configuration runs in that environment, because a distribution's own Python refuses pip installs. Run `make setup` once before calling `signoff` by hand. `make plots` adds matplotlib (`doc/requirements.txt`) to the same environment, and only `make layout-plot` runs another Python, `$PYTHON_EXE`, which must have KLayout's module.

`make bench BENCH=ratio CORNER=ss_hot` runs any one bench at one corner, `make model` compiles the Verilog-A model into `build/model/`, `make layout` draws the start-up and core into `build/layout/`, `make layout-plot` redraws `doc/sevmir_core_layout.png`, `make signoff` runs both sign-off configurations, `make plots` redraws the datasheet's plots and its table of characteristics from the last `make signoff`, and `make ci` runs what CI runs (`.ci/run`). Outside CI, `make crossings` rewrites `doc/crossings.rst` and `make fingers` compares the mismatch of an `nf=8` PMOS unit with repeated fingers and a wide device (figures in `doc/design_notes.rst`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | the top cell and its four blocks |
| `benches/` | ngspice testbenches (one per bench of `signoff/sevmir.toml`, and `core.sp` for the drawn cells), the model bench (`model.py`), their client loads (`loads.spice`) and their post-processing scripts |
| `sevmir_meas/` | measurement code: raw-file reader, compliance window and worst pick, settling time, bench figures, the model fit |
| `tests/` | pytest tests of the measurement code, their cases in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (`sevmir.toml` for the macro, `sevmir_core.toml` for the drawn cells), their locked limits and the pending list |
| `model/` | the Verilog-A model |
| `layout/` | the Magic script that draws the start-up and core, and the script of the layout plot |
| `sweeps/` | runs outside CI: the crossings and the finger comparison |
| `doc/` | datasheet and its plots (`plots.py`), design review, design notes, the crossings table and the layout plot |
