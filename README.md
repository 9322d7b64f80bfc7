# sevmir

sevmir is a self-biased constant-gm bias macro for the 1.8 V devices of SKY130, placed under every amplifier of a product chip. A beta-multiplier core sets about 40 uA with a res_high_po resistor, and a cascoded mirror bank copies it out as three NMOS sinks (40, 80 and 20 uA) and one PMOS source (120 uA). It needs no reference, no clock and no trim, and works from 1.62 to 1.98 V and −40 to 125 C. An active-high PD input powers it down.

```
 PD ──►┌──────────┐ kick ──► VBN ┌──────────┐   VBP    ┌──────────┐ VCN, VCP ──► exported
       │ start-up │◄── sense ─── │   core   │────────►│ bias gen │───────┐
       └──────────┘   (VBP)      │M1:M2 1:8 │         └──────────┘       ▼
                                 │ R, PMOS  │   VBP    ┌──────────┐ ISNK1X ISNK2X
                                 │ cascode  │────────►│   bank   │ ISNKH  ISRC3X
                                 └──────────┘         └──────────┘
```

M1 is one NMOS unit and M2 eight, with the resistor in M2's source. A cascoded PMOS mirror forces equal branch currents, so that in strong inversion I = 2(1 − 1/√K)²/(μCox·(W/L)·R²) with K = 8. The start-up senses a cascoded copy of the core current and lifts VBN until that current flows. The bias generator makes the wide-swing cascode gates VCN and VCP from three 10 uA branches, and the bank copies the core's PMOS unit into every output.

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

Every figure below comes from the schematic (no block is drawn yet), from one run of `signoff run signoff/sevmir.toml`, the run that CI makes. Each bench runs at the five corners of the table after this one, and each row is judged at every corner unless it says otherwise. "Worst" is the worst value over those corners.

| Row | Limit | tt | Worst | At |
|---|---|---|---|---|
| ISNK1X on its load, tt only | 38 to 42 uA | 40.42 uA | | |
| worst ratio error, outputs on their loads | ±3% | −0.03% | −0.12% | ss_cold |
| ISNK1X ratio error, 0.45 V to VDD | ±3% | 0.32% | 0.66% | ff_cold |
| ISNK2X ratio error, 0.45 V to VDD | ±3% | 0.32% | 0.65% | ff_cold |
| ISNKH ratio error, 0.45 V to VDD | ±3% | 0.32% | 0.66% | ff_cold |
| ISRC3X ratio error, 0 V to VDD − 0.45 V | ±3% | −0.06% | −0.11% | ff_hot |
| core current, 1.62 and 1.98 V, −40 and 125 C | 16 to 100 uA | 32.3 to 51.3 uA | 26.5 and 68.2 uA | ff_cold, ss_hot |
| ISNK1X mismatch, mean ± 3σ of 200 seeds, 1.62 V, −40 C | ±5% | | −3.50% | ss_cold |
| ISNK2X mismatch, same condition | ±5% | | −3.33% | ss_cold |
| ISNKH mismatch, same condition | ±5% | | −3.79% | ss_cold |
| ISRC3X mismatch, same condition | ±5% | | −2.25% | ss_cold |
| least core current of 200 seeds, same condition | ≥ 16 uA | | 25.9 uA | ff_cold |
| start-up after a 10 us ramp crosses 1.62 V | ≤ 20 us | 0 us | 0 us | every corner |
| start-up after a 1 ms ramp crosses 1.62 V | ≤ 20 us | 0 us | 0 us | every corner |
| start-up after PD release | ≤ 20 us | 0.02 us | 0.78 us | ss_cold |
| ISNK1X output resistance at 0.6 V | ≥ 2 MOhm | 6.8 MOhm | 4.8 MOhm | ff_hot |
| core current change, 1.62 to 1.98 V | ≤ 2% | 1.34% | 1.79% | ss_cold |
| supply current less the outputs, tt only | ≤ 210 uA | 153.6 uA | | |
| self-bias loop gain, peak | ≤ 0.8 | 0.53 | 0.59 | ss_hot |
| Verilog-A model against the transistors | ≤ 3% | not built | | |

The core current is 40.43 uA at tt and 27 C. The mismatch rows run on the tt, ss_cold and ff_cold processes, and their worst is given. Of the stretch rows, the 1.5 V Monte Carlo rows are met (worst −3.82% for ISNKH at ss_cold, least core current 25.7 uA) and the 0.5% line row is not (1.79%). A start-up figure of 0 us means that the core was already above 90% of its final current when VDD crossed 1.62 V.

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.62 V | −40 C | high |
| ff_hot | ff | 1.62 V | 125 C | low |
| ss_hot | ss | 1.98 V | 125 C | low |
| ff_cold | ff | 1.98 V | −40 C | high |

What is not built yet, or not met, is listed in `signoff/pending`, which CI prints. The design review of the plan is kept in `doc/design_review.rst`, and the failures met while designing in `doc/design_notes.rst`.

## Use

The project needs ngspice (45 was used), Python 3 with numpy and pytest, GNU make, and `signoff`, the sign-off tool of this design flow, which judges the benches against the specification's limits. The SKY130 PDK must be under `$PDK_ROOT` (sky130A). Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

```
make setup       # python3 -m pip install -r requirements.txt
make function    # the function bench at tt
make test        # the measurement tests (python3 -m pytest tests)
```

`make bench BENCH=ratio CORNER=ss_hot` runs any one bench at one corner, `make signoff` runs the whole sign-off, and `make ci` runs what CI runs (`.ci/run`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | the top cell and its four blocks |
| `benches/` | ngspice testbenches, their client loads (`loads.spice`) and their post-processing scripts |
| `sevmir_meas/` | measurement code: raw-file reader, compliance window and worst pick, settling time, bench figures |
| `tests/` | pytest tests of the measurement code, their cases in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |
