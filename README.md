# navpix

navpix is one column of a current-mode active pixel sensor, delivered as hard IP on IHP SG13G2 with the 3.3 V thick-oxide devices (sg13_hv_nmos, sg13_hv_pmos). Sixteen pixels share the column. In each pixel the integrated photodiode voltage drives a PMOS that forms a differential pair with a reference PMOS in the column, so the pixel's output current does not depend on its own threshold. A switched-current sample-and-hold stores the signal current, the pixel is reset and held at VRST, and the reset current is subtracted from the stored one. The difference leaves through a cascode output mirror on top of a 2 uA pedestal. The reset sample sees no light, so a pixel lit far above full scale reads at or above full scale. The kTC noise of the one reset that a read holds is not cancelled and is reported apart.

The column works from 3.0 to 3.6 V and from -20 to 85 C with a 52 us frame of 26 row slots of 2 us: sixteen read slots and ten idle ones. EXPOSE[4:0] sets the integration from one row slot (1.6 us) to the whole frame (49.6 us). The sequencer is synthesisable SystemVerilog on the 1.2 V logic supply, and 35 level shifters turn its outputs into gate drive.

## Block diagram

```
 pixel k (x16 as 4 x pixel4)            column
 -----------------------------          -------------------------------------------------
  VRST --[M_rst, RST[k]]--+-- PD[k]      bias: IBIAS -> long PMOS diode -> J 20 uA + cascode
                          |                    and pedestal 2 uA (filtered); NMOS mirror ->
              M_in (PMOS, gate PD[k],          TAIL 20 uA (filtered); cascode biases, VMID
                    source and well TAIL)
                          |              idle pixel: M_in's copy with its gate at VRST,
               [M_sel, SELB[k]]                      selected by SELBD in idle slots
                          |
                        COLD ---------> column_amp: M_ref (M_in's unit, gate VREF), select
                                                    dummy, PMOS cascode -> COL; load mirror
                                                    M_l1 diode on COLD, M_l2 copy into COL

  sample_hold:    cascoded NMOS memory on COL, 3 pF MIM on its gate, switch + half dummy (SAMPLE)
  output_mirror:  XFER switch (8 ns RC) from COL into M_o (+ 2 uA pedestal), cascoded copy -> IOUT
  level_shifter:  x35, VDDD logic -> VDD drive of SELB, RST, SAMPLE, XFER, SELBD, stacked on VMID
  sequencer:      SystemVerilog on VDDD, run in ngspice by d_cosim on Icarus
```

## Results

pixel4, sample_hold and bias are drawn and extracted (capacitance only), and every bench of `signoff/navpix.toml` simulates their extracted netlists, so linearity, fpn and read noise, which the specification sets on schematic transistors, are judged in the stricter extracted case. column_amp and output_mirror are drawn too, and the pixel4 and bias configurations judge their extracted netlists. In `signoff/navpix.toml` they and the level shifters are simulated from their schematics, because the linearity bench reads M_ref's and its cascode's saturation margins by device name. The extracted, model, sequencer and flow figures below are from `make signoff` on commit 4817ed3, which ended in SIGNOFF PASS for all four configurations, and CI's `.ci/run` on a clean clone of the final commit gave the same verdicts. The schematic figures beside them are from `signoff sim ... --schematic` on commit 5934d01, before output_mirror's diode and copy were split into two fingers each for its layout and before XFER was given its 8 ns of RC, unless the row names another commit. `signoff/pending` is empty.

| Figure | Specification | Extracted | Schematic | Bench |
|---|---|---|---|---|
| Whole column with its sequencer reads dark, 50 pA and 100 pA in order | rising reads at every corner | met at all four corners | met at all four corners (commit 186109f) | column |
| Output swing, dark to 100 pA | at least 6 uA | 9.47 (tt), 9.79 (ss_cold), 7.78 (ss_hot), 8.75 uA (ff_hot) | 9.21, 9.51, 7.57, 8.51 uA (commit 186109f) | column |
| Nonlinearity, endpoint fit over nine points | within 2% at tt | 1.57% (1.94% at ff_hot, `signoff sim`, and at most 1.96% over the crossings, `make crossings`) | 1.46% | linearity |
| Fixed-pattern sigma at 10 pA, 30 samples | within 60 nA | 18.9 nA | 18.4 nA | fpn |
| Fixed-pattern sigma of the dark read, 30 samples | within 60 nA | 12.2 nA | 12.8 nA | fpn |
| Read noise at the sense node, 85 C, from .noise | within 60 e- | 29.4 (tt), 29.6 (ss), 29.8 e- (ff) | 29.3 to 29.7 e- | noise |
| Row settling, both samples, ss_cold | within 0.5% | 0.071% | 0.052% | settling |
| Column supply current over a row, tt | within 120 uA | 70.6 uA | 70.4 uA (commit 186109f) | column |
| Sample-and-hold phase margin, dark pixel | at least 60 deg | 88.9 to 89.0 deg | 88.8 to 89.0 deg | stability |
| Image lag, a pixel reset after a full-scale frame against its dark neighbour (own row) | within 0.5% | 0.012 to 0.060% | 0.020 to 0.058% | lag |
| Layout rules of the project (own row) | no violation | 0 on all five drawn blocks | | layout_rules |
| Level shifter at ss, -20 C, VDD 3.6 V, VDDD 1.08 V | switches | | switches | level_shifter |
| Largest voltage on a shifter device at VDD 3.6 V | at most 3.3 V | | 2.84 to 2.95 V | level_shifter, four corners |
| Swing through the signal path with the drawn blocks extracted (pixel4 and bias configurations) | at least 6 uA | 9.57 (tt), 9.84 (ss_cold), 8.39 uA (ff_hot), with all five core blocks extracted (commit 317d860) | 9.67 uA at tt (pixel4 configuration with `--schematic`, commit de9d21d) | path |
| Held-current error after the 800 ns sample (sample_hold configuration) | within 0.5% | below 1e-4% at tt, ss_cold and ff_hot | below 1e-4% at tt | hold |
| Model output at 50 pA against the transistors (model bench, parameters fitted at the corner) | within 3% | model fitted on the extracted blocks, against the extracted transistors: -0.0001 (tt), -0.04 (ss_cold), +0.04 (ss_hot), -0.02% (ff_hot) | | model |
| Model's 256-level sweep against the transistors at the nine points, worst share of full scale | within 3%, and 0.5% (own row) | model against extracted transistors: 0.24% at tt | | model |
| Model's own swing, dark to 100 pA (own row) | at least 6 uA | model: 9.50 (tt), 9.78 (ss_cold), 7.78 (ss_hot), 8.83 uA (ff_hot) | | model |
| Model's endpoint nonlinearity against the transistors' (own row) | within 0.3 points | model 1.570% against extracted transistors' 1.566% at tt (0.005 points) | | model |
| Dynamic range on the model, reset kTC excluded (stretch) | at least 56 dB | model: 60.0 (tt), 60.0 (ss_cold), 59.9 (ss_hot), 59.8 dB (ff_hot) | | model |
| Sequencer self-checking bench around the model | no failure | RTL with the model in Icarus: 0 failures | | sequencer |
| Unknown sequencer outputs after reset, Icarus | none | RTL in Icarus: 0 | | sequencer |
| Sequencer after the stock OpenROAD flow: routing and antenna violations | none | routed layout: 0 | | flow |
| Worst setup or hold slack with a 5% derate, slow and fast corners | at least 0 ns | routed layout with its SPEF: 0.377 ns (slow), 0.131 ns (fast), both hold | | flow |

Other figures of the extracted run (commit 5934d01 with `signoff sim`, unless a row names another run):

| Figure | Value |
|---|---|
| Sense-node capacitance | 11.0 fF |
| Reset kTC noise, computed as sqrt(kTC)/q from that capacitance | 42 e- at 27 C, 46 e- at 85 C |
| Read noise split at tt, 85 C | sampled 24.8 e-, live 13.9 e-, dark shot 7.6 e- |
| Largest share of the read noise at tt, 85 C | sample_hold 33%, then column_amp 26%, bias 16%, pixel4 12% |
| Pair balance point against VREF | +2.1 mV at tt |
| Least voltage across M_ref's cascode (XMrc) above saturation at the two samples | 0.20 V at tt (0.10 V at ff_hot in the linearity bench on commit 0a60fe2) |
| Least voltage across the tail during the 100 pA row slot | 0.94 V (tt), 0.56 V (ss_cold), 0.52 V (ss_hot), 1.32 V (ff_hot) |
| Least voltage across M_ref's cascode in the 100 pA row slot | 0.39 V (tt), 0.46 V (ss_cold), 0.43 V (ss_hot), 0.31 V (ff_hot) |
| Least voltage across the memory cascode while IOUT is read | 0.32 V (tt), 0.32 V (ss_cold), 0.36 V (ss_hot), 0.33 V (ff_hot) |
| Least voltage across the memory cascode over the whole 100 pA slot | 0.10 to 0.13 V, in the 100 ns between XFER closing and the reset pulse |
| IOUT at the dark and 100 pA reads, next stage on 3.7 V | 2.25 and 1.88 V (tt), 2.05 and 1.70 V (ss_cold), 2.26 and 1.90 V (ss_hot), 2.48 and 2.10 V (ff_hot) |
| Memory gate and COL at t = 0, the reset state | 1.058 V (tt), 1.115 V (ss_cold), 1.072 V (ss_hot), 0.999 V (ff_hot), equal because SAMPLE is closed |
| IOUT 50 ns after STROBE falls, against the strobed value | -0.11% of full scale |
| Largest voltage across gate and channel of any device in one whole-column transient at ff_hot | 3.14 V, XMb2 drain to source (make column_stress, commit 4e312cc) |
| Drawn area | pixel4 10 x 40 um (400 um2), sample_hold 2,566 um2, bias 6,957 um2, output_mirror 90.3 x 18.1 um (1,633 um2) |
| Extracted wiring capacitance | pixel4 27.1 fF, sample_hold 21.5 fF, bias 397.6 fF, output_mirror 89.1 fF |

### Sequencer place and route

The sequencer (`rtl/sequencer.sv`, the same RTL that d_cosim runs) is placed and routed by the stock OpenROAD flow on the ihp-sg13g2 platform. The final layout is then timed with one corner loaded at a time, on the flow's extracted SPEF, with 5% early and late derates. The constraints in `flow/constraint.sdc` put 10 fF on every output (a level shifter's input and its wire, estimated) and keep 30 ns of each 100 ns period for the shifter. The figures are from `make flow` on commit 2994b07.

| Figure | Specification | Result |
|---|---|---|
| Detailed-routing and antenna violations | none | 0 |
| Worst setup or hold slack, slow corner (1.08 V, 125 C) | at least 0 ns | 0.375 ns, hold (setup 68.7 ns) |
| Worst setup or hold slack, fast corner (1.32 V, -40 C) | at least 0 ns | 0.128 ns, hold (setup 69.3 ns) |
| Die | | 189.6 x 189.6 um, the flow's default square floorplan, with cells on 41% of the core |

### Run time

The whole-column bench runs 56.6 us: frame 0 and the first three row slots of frame 1. On one core it took 6.3 min at tt, 7.3 min at ss_cold, 6.1 min at ss_hot and 5.9 min at ff_hot with schematic blocks (commit 186109f, four runs side by side), and 9.6, 11.0, 9.3 and 8.8 min with the drawn blocks extracted inside `make signoff` on commit 4817ed3, while `make crossings` ran beside it and up to eleven runs shared the eight cores. A reltol 1e-5 run of it at tt read dark, 50 pA and 100 pA within 0.2 nA of the bench's reltol 1e-4 run, 0.003% of full scale.

The model bench took 0.6 to 1.3 min a corner in the same run, the sequencer bench under a second, and the sequencer's flow (`make flow`, also the bench `flow`), which runs every tool on one thread, 2.1 minutes of wall time and 2.2 core-minutes (1.9 user and 0.3 system) on commit 39b55b4.

`.ci/run` on a clean clone of commit b2a8ffb, with an empty HOME, took 13.5 minutes on this 8-core machine and 52.5 core-minutes (51.5 user and 1.0 system), for the unit tests and the whole `signoff run` of all four configurations (`navpix`, `pixel4`, `sample_hold`, `bias`) with their fault reruns, DRC, LVS, extraction, the model bench at four corners and the flow. The whole-column bench takes about 35 of those core-minutes. On a two-core machine the same work needs about 27 minutes of wall time, within CI's 120 minutes and its 120 core-minutes.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: it runs every bench at every corner and judges each figure against the specification's limits. Only a last line of SIGNOFF PASS is signed off. |
| ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` | every circuit bench |
| Icarus Verilog | the sequencer, run inside ngspice by d_cosim, its own testbenches, and the column model |
| OpenROAD-flow-scripts in `$FLOW_HOME`, with Yosys, OpenROAD and KLayout | the sequencer's place and route on the ihp-sg13g2 platform |
| Python 3 with numpy, scipy, pytest and matplotlib | measurement scripts and their tests; `make` installs them in `build/venv` |

## Use

Run the whole column at typical, with the sequencer, and print its reads:

    make column

Run the tests, which are the unit tests of the measurement scripts and `signoff run` on `signoff/navpix.toml` and on the drawn blocks' own configurations (`signoff/pixel4.toml`, `signoff/sample_hold.toml`, `signoff/bias.toml`):

    make test

Run the shortest bench of every block at the corner crossings (slow and cold at 3.6 V, fast and hot at 3.0 V, and transistors against the opposite corner's passives) and rewrite `doc/crossings.rst` from the runs:

    make crossings

This takes a few minutes with three runs at a time and is not part of CI. The run folders go to `/tmp/navpix_crossings` unless you set `CROSSINGS_OUT`.

All these commands build what they need from source. Open items stay in `signoff/pending`, which CI prints, and a run that fails only on those ends in SIGNOFF OPEN.

Measure the largest voltage between two terminals of every device of the column in one whole-column transient at ff_hot, and rewrite the page Column device stress in `doc/` from it:

    make column_stress

This target is not part of CI. It runs the column bench through `signoff sim` at ff_hot only, the corner of the highest VDD (3.6 V), reruns its deck with every node saved, and exits with status 1 while any device is above 3.3 V across gate and channel, the kit's limit. On commit 4e312cc it took about 13 minutes on one core. No device exceeds 3.3 V across gate and channel (the largest is 3.14 V), and 87 devices see more than 3.3 V from gate or drain to bulk, where a gate or drain at VDD faces the grounded substrate.

Fit the column model at typical and rewrite its committed parameters, which the sequencer bench reads:

    make model-params

This runs the bench `model` through `signoff sim` at tt. The bench simulates the blocks on their own: the sense node over a frame, its step as its row is selected, its floor under light from 100 pA to 1 uA and its drop through the closed reset switch, the column's source current and the memory's current on a grid of sense-node (down to -0.8 V), gate and COL voltages, the held current after the transfer edge, the lag of the held current behind a falling sense node, the output mirror with its pedestal, and the read-noise bench at 85 C. It fits the model's parameters with numpy and scipy and runs the model in Icarus with the sequencer at EXPOSE 25, 10, 2 and 1. It then compares the model's reads with transistor reads of the same netlist: the nine linearity points at tt (dark, 50 pA and 100 pA at the other corners), 1 nA, 10 nA and 1 uA beside a dark row, and a row at EXPOSE 2 lit to gather the charge of a 100 pA frame. Each comparison is printed as a share of the transistors' full scale (`model_1na_pct`, `model_10na_pct`, `model_1ua_pct`, `model_expose2_pct`), with the full scale at each setting (`full_scale_e25_pa` and so on) and the dynamic range over the settings (`dr_exposure_db`). `signoff run` runs the same bench at all four corners. It takes about 1.2 to 1.7 minutes of one core a corner.

Every fitted curve of the model is clipped to the range that its block run covered, and a state beyond that range (a light above the floor run's 1 uA, for example) stops the model with `$fatal` and a message that names it.

Run the sequencer in Icarus with the column model around it:

    make sequencer

This compiles and runs two testbenches in `build/sequencer`. `benches/sequencer_check.sv` follows the timing table from RST_N, START and EXPOSE alone and compares every output, SELBD included, with it at every clock. It runs two frames at EXPOSE 25 with a second START in mid-row and checks that the frame-1 reads of sixteen rows lit from 0 to 100 pA rise with the light. It then starts at every EXPOSE code from 0 to 31 for two frames, changes EXPOSE in mid-frame over nine frames, sends START in a shutter reset and asserts RST_N in another. Apart from the table, it checks that every RST falling edge comes at the start of clock 12 with its row deselected, and that VALID is high exactly when the read's integration time, from the row's last release to the fall of SAMPLE, is E x 20 - 4 clocks. It prints `failures = N`, and ends at the clock after its first failure, because a sequence off the table can put the column model in a state that its block runs did not cover, where the model stops the run. `benches/sequencer_reset.sv` powers up with START and EXPOSE unknown and counts the unknown output bits while RST_N is low and after it rises, and prints `unknown_outputs = N`. The model's parameters are read from `model/column_model_tt.txt`, which `make model-params` writes. Set `MODEL_PARAMS` to use another file. The script exits with status 1 when a bench does not compile, stops early or prints no figure. It takes about 30 seconds, most of it in the model's reads, and `signoff` runs it as the bench `sequencer`.

Place and route the sequencer with the stock OpenROAD flow, and print its routing violations and its worst slack at the slow and fast corners:

    make flow

The run goes to `build/flow` and starts afresh each time. Its progress and the path of every log go to standard error, and the flow's own log is `build/flow/make.log`. The same script is the bench `flow` of `signoff/navpix.toml`, where `signoff run` gives it a folder of its own.

Build the drawn blocks' GDS (never committed) from their KLayout scripts in `layout/`:

    make gds

## Layout of the tree

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `column.spice` joins them |
| `layout/` | one KLayout script a drawn block (pixel4, sample_hold, bias, column_amp, output_mirror) and their shared drawing steps |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `model/` | the real-number model of the column and its parameters at tt, which `make model-params` writes |
| `flow/` | the sequencer's OpenROAD flow: its configuration, constraints, routing tracks and the script that runs and judges it |
| `benches/` | ngspice testbenches and their shared fixtures, the model bench's block runs (`benches/model/`), and the Icarus testbenches of the model and the sequencer |
| `scripts/` | measurement code (`measure.py`, `read_noise.py`, `device_stress.py`, `model_fit.py`), the model bench (`model.py`), the sequencer bench, the crossing runs (`crossings.py`), the device stress run and the datasheet plots |
| `tests/` | unit tests, self-written cases and planted faults |
| `signoff/` | the sign-off configurations (the column, and each drawn block), the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes, crossings and column stress reports, layout pictures |
