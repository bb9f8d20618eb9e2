# navpix

navpix is one column of a current-mode active pixel sensor, delivered as hard IP on IHP SG13G2 with the 3.3 V thick-oxide devices (sg13_hv_nmos, sg13_hv_pmos). Sixteen pixels share the column. In each pixel the integrated photodiode voltage drives a PMOS that forms a differential pair with a reference PMOS in the column, so the pixel's output current does not depend on its own threshold. A switched-current sample-and-hold stores the signal current, the pixel is reset and held at VRST, and the reset current is subtracted from the stored one. The difference leaves through a cascode output mirror on top of a 2 uA pedestal. The reset sample sees no light, so a pixel lit far above full scale reads at or above full scale. The kTC noise of the one reset that a read holds is not cancelled and is reported apart.

The column works from 3.0 to 3.6 V and from -20 to 85 C with a 52 us frame of 26 row slots of 2 us: sixteen read slots and ten idle ones. EXPOSE[4:0] sets the integration from one row slot (1.6 us) to the whole frame (49.6 us). The sequencer is synthesisable SystemVerilog on the 1.2 V logic supply, and 35 level shifters turn its outputs into gate drive.

An imaging chip places the column as a slice and a periphery. The slice is 20 um wide, twice the pixel pitch, with alternate columns read at opposite ends of the array. It carries each column's pixels, column amplifier, sample-and-hold and output mirror, with the column's own tail units, J and pedestal, and it decouples the shared gate lines with its own MIMs. The periphery holds the bias generator, which one array of up to 64 columns shares, the level shifters and the sequencer.

## Block diagram

```
 pixel k (x16 as 4 x pixel4)            column
 -----------------------------          -------------------------------------------------
  VRST --[M_rst, RST[k]]--+-- PD[k]      bias (shared): IBIAS -> long PMOS diode -> J's gate
                          |                    line VJ (filtered); NMOS mirror -> the tail's
              M_in (PMOS, gate PD[k],          VBP (filtered); cascode biases, VMID
                    source and well TAIL)
                          |              idle pixel: M_in's copy with its gate at VRST,
               [M_sel, SELB[k]]                      selected by SELBD in idle slots
                          |
                        COLD ---------> column_amp: M_ref (M_in's unit, gate VREF), select
                                                    dummy, PMOS cascode -> COL; load mirror
                                                    M_l1 diode on COLD, M_l2 copy into COL;
                                                    tail 20 uA on VBP, J 20 uA + cascode
                                                    into COL, 2.8 pF on VBP

  sample_hold:    cascoded NMOS memory on COL, 3 pF MIM on its gate, switch + half dummy (SAMPLE)
  output_mirror:  XFER switch (8 ns RC) from COL into M_o (+ 2 uA pedestal on VJ), cascoded copy -> IOUT,
                  2.2 pF on VJ
  level_shifter:  x35, VDDD logic -> VDD drive of SELB, RST, SAMPLE, XFER, SELBD, stacked on VMID
  sequencer:      SystemVerilog on VDDD, run in ngspice by d_cosim on Icarus
```

## Results

pixel4, sample_hold and bias are drawn and extracted (capacitance only), and every bench of `signoff/navpix.toml` simulates their extracted netlists, so linearity, fpn and read noise, which the specification sets on schematic transistors, are judged in the stricter extracted case. column_amp and output_mirror are drawn too, and the pixel4 and bias configurations judge their extracted netlists. In `signoff/navpix.toml` they, the idle pixel, the XFER delay and the level shifters are simulated from their schematics, because the linearity bench reads M_ref's and its cascode's saturation margins by device name, so `signoff` writes "met on the schematic" beside those rows. Every figure below is from `make signoff` on commit d74a8b9, the slice drawn at a 20 um pitch, which ended in SIGNOFF PASS for all four configurations (`navpix`, `pixel4`, `sample_hold`, `bias`), with its five planted faults caught, unless the row names another run. The model's rows are from `make signoff` on commit d34d020, which also ended in SIGNOFF PASS for all four and gave the same figures on every other row. Rows marked (own) are the project's, beside the specification's. `signoff/pending` lists what is not built or met yet: the whole column as one layout with two abutted slices and the periphery's drivers, the level shifter drawn inside it, the periphery's start-up, the FPN margin that the slice was to keep, the M_ref saturation margin that the linearity bench reads, and the nonlinearity of rows driven through the column's level shifters (2.01% at tt in the model bench's transistor reads), which the linearity bench, whose lines come from PWL sources, does not see.

| Figure | Specification | Result | Bench |
|---|---|---|---|
| Whole column with its sequencer reads dark, 50 pA and 100 pA in order | rising reads at every corner | met at all four corners | column |
| Output swing, dark to 100 pA | at least 6 uA | 11.36 (tt), 11.94 (ss_cold), 9.44 (ss_hot), 10.49 uA (ff_hot) | column |
| Nonlinearity, endpoint fit over nine points | within 2% at tt | 1.79% | linearity |
| Fixed-pattern sigma at 10 pA, 30 samples | within 60 nA | 50.6 nA | fpn |
| Fixed-pattern sigma of the dark read, 30 samples (own) | within 60 nA | 40.2 nA | fpn |
| Read noise at the sense node, 85 C, from .noise, next stage's band a first-order pole at the output mirror's own pole (2.4 MHz in the noise bench, `make signoff`, commit d34d020) | within 60 e- | 26.8 (tt), 26.8 (ss), 27.2 e- (ff) | noise |
| Row settling, both samples, ss_cold | within 0.5% | 0.036% | settling |
| Column supply current over a row, tt | within 120 uA | 70.6 uA | column |
| Sample-and-hold phase margin, dark pixel | at least 60 deg | 88.8 to 88.9 deg | stability |
| Image lag, a pixel given a full-scale charge before its shortest reset against its clean read (own) | within 0.5% | 0.007 to 0.040% | lag |
| Least read from 300 pA to 1 uA less the 100 pA read, beside a dark row (own) | at least 0 | 10.37 (tt), 10.55 (ss_cold), 8.78 (ss_hot), 9.24 uA (ff_hot) | bright |
| Spread of one dark pixel's read over EXPOSE 25, 24, 10 and 1, shutter in idle and read slots, each shutter release alone as in the exposure bench (own) | within 20 nA | 3.2 (tt), 3.7 (ss_cold), 3.2 (ss_hot), 0.4 nA (ff_hot) | exposure |
| Read at EXPOSE 2 lit to the whole frame's 100 pA charge, against the whole-frame read (own) | within 2% of full scale | 0.80 (tt), 0.83 (ss_cold), 1.09 (ss_hot), 0.91% (ff_hot) | exposure |
| Operating point of an integrator's plain deck, no node inside the column set (own) | no transient fallback | gmin stepping at all four corners | integrator |
| That operating point is the reset state (own) | yes | yes at all four corners | integrator |
| Move of a dark column's read when the other 63 columns on its generator read full scale (own) | within 20 nA | 12.5 (tt), 11.9 (ss_cold), 13.9 nA (ff_hot) | crosstalk |
| Layout rules of the project (own) | no violation | 0 on all five drawn blocks | layout_rules |
| Level shifter at ss, -20 C, VDD 3.6 V, VDDD 1.08 V | switches | switches | level_shifter |
| Largest voltage on a shifter device at VDD 3.6 V | at most 3.3 V | 2.84 to 2.95 V | level_shifter, four corners |
| Sequencer run by d_cosim follows the timing table, a second START changes nothing (own) | yes | yes | sequencer_drive |
| Swing through the signal path with all five core blocks extracted (pixel4 and bias configurations) | at least 6 uA | 11.40 (tt), 11.96 (ss_cold), 10.57 uA (ff_hot) | path |
| Held-current error after the 800 ns sample (sample_hold configuration) | within 0.5% | below 1e-4% at tt, ss_cold and ff_hot | hold |
| Model output at 50 pA against the transistors, parameters fitted at the corner | within 3% | 0.07 (tt), 0.05 (ss_cold), 0.06 (ss_hot), -0.005% (ff_hot) | model |
| Model output at 50 pA against the whole-column bench's read, parameters fitted at the corner (own) | within 3% | -0.05 (tt), -0.02 (ss_cold), -0.02 (ss_hot), -0.07% (ff_hot) | column |
| Model's 256-level sweep against the transistors at the nine points, worst share of full scale | within 3%, and 0.5% (own) | 0.08% at tt | model |
| Model's own swing, dark to 100 pA (own) | at least 6 uA | 11.35 (tt), 11.92 (ss_cold), 9.44 (ss_hot), 10.49 uA (ff_hot) | model |
| Model's endpoint nonlinearity against the transistors' (own) | within 0.3 points | 1.901% against 2.010% at tt (0.109 points) | model |
| Model at 1 nA, 10 nA and 1 uA beside a dark row against the transistors, share of full scale (own) | within 3% | at most 0.35, 0.35, 0.41 (tt), 0.43, 0.45, 0.48 (ss_cold), 0.17, 0.20, 0.25 (ss_hot), 0.25, 0.28, 0.38% (ff_hot) | model |
| Model at EXPOSE 2 lit to the whole frame's 100 pA charge against the transistors (own) | within 3% | 0.01 (tt), 0.07 (ss_cold), 0.04 (ss_hot), 0.06% (ff_hot) | model |
| Least model read above 100 pA up to 1 uA, 12 lights a decade, less its 100 pA read (own) | at least 0 | 2.02 (tt), 2.13 (ss_cold), 1.67 (ss_hot), 1.85 uA (ff_hot) | model |
| Dynamic range on the model at the whole frame, reset kTC excluded, next stage as for the read noise (stretch) | at least 56 dB | 62.0 (tt), 62.1 (ss_cold), 61.8 (ss_hot), 61.8 dB (ff_hot) | model |
| Sequencer self-checking bench around the model, every EXPOSE code, changes in mid-frame, START and RST_N in a shutter | no failure | RTL with the model in Icarus: 0 failures | sequencer |
| Unknown sequencer outputs after reset, Icarus | none | RTL in Icarus: 0 | sequencer |
| Sequencer after the stock OpenROAD flow: routing and antenna violations | none | routed layout: 0 | flow |
| Worst setup or hold slack with a 5% derate, slow and fast corners | at least 0 ns | routed layout with its SPEF: 0.375 ns (slow), 0.128 ns (fast), both hold | flow |

The FPN at 10 pA is 50.6 nA on the slice against 38.7 nA on the earlier cut (commit 3364436). The slice moved the tail units, J and the pedestal from the bias block into the slice's cells, which changes the netlist that the fixed-seed mismatch run draws over, so the 30 samples are not the earlier ones. With 30 samples the sigma itself is known to about 13%, and the dark read, from the same samples, moved only from 38.4 to 40.2 nA. Whether the rise is more than a new draw has not been examined. The FPN is met, but it is not the 50% margin (30 nA) that the slice was to keep, and `signoff/pending` lists it.

### The slice beside the earlier cut

The earlier cut is `make signoff` on commit 3364436, with the tail, J and pedestal inside the bias block and the cells drawn up to 112 um wide. The slice is `make signoff` on commit d74a8b9.

| Figure | Earlier cut | Slice |
|---|---|---|
| Swing, worst corner (ss_hot) | 9.44 uA | 9.44 uA |
| Nonlinearity at tt | 1.78% | 1.79% |
| FPN at 10 pA, dark read | 38.7 nA, 38.4 nA | 50.6 nA, 40.2 nA |
| Read noise at 85 C, worst corner | 27.7 e- | 27.2 e- |
| Settling at ss_cold | 0.081% | 0.036% |
| Supply at tt | 70.5 uA | 70.6 uA |
| Phase margin | 88.8 to 89.0 deg | 88.8 to 88.9 deg |
| Bright margin, worst corner | 8.79 uA | 8.78 uA |
| Exposure error at EXPOSE 2, worst corner | 1.11% | 1.09% |
| Swing through the extracted path, tt | 11.41 uA | 11.40 uA |
| Operating point from a flat start | needed 204 .ic lines | gmin stepping, no node set |
| Crosstalk from 63 bright columns | not measured | 11.9 to 13.9 nA |
| Widest drawn cell of the column | 112 um (bias) | 20 um (each slice cell) |

Other figures of the same run, unless a row names another:

| Figure | Value |
|---|---|
| Slice | 20 um wide, 336.6 um from the pixels to IOUT (6,732 um2), 496.6 um with four pixel4 cells; column_amp 20 x 109, sample_hold 20 x 115.4, output_mirror 20 x 112.2 um |
| Bias generator, drawn once for the periphery | 112.1 x 58.1 um (6,514 um2) |
| Sense-node capacitance, fitted by the model bench | 11.74 fF (tt), 11.71 to 11.77 fF over the corners |
| Reset kTC noise of a read, one reset, sqrt(kTC)/q from that capacitance | 43.5 e- (tt, 27 C), 39.9 e- (ss_cold, -20 C), 47.5 to 47.6 e- (85 C) |
| Read noise split at tt, 85 C | sampled 22.6 e-, live 12.4 e-, dark shot 7.6 e- |
| Largest share of the read noise at tt, 85 C | column_amp 44% (the pair, its load and J, which now lie in it), then sample_hold 30%, pixel4 13%, output_mirror 2%, bias 1% |
| Pair balance point against VREF (0.81 V) | +7.1 mV at tt |
| Largest IOUT read, any light up to 1 uA, next stage on 3.7 V | 26.3 (tt), 27.0 (ss_cold), 22.6 (ss_hot), 24.9 uA (ff_hot) |
| Full-scale photocurrent against EXPOSE, from the model at tt | 100 pA (25), 253 pA (10), 1.39 nA (2), 3.16 nA (1) |
| Dynamic range over the EXPOSE settings, model (`make signoff`, commit d34d020) | 92.0 (tt), 92.1 (ss_cold), 91.9 (ss_hot), 91.8 dB (ff_hot) |
| Least voltage across the tail during the 100 pA row slot | 1.04 V (tt), 0.66 V (ss_cold), 0.64 V (ss_hot), 1.42 V (ff_hot) |
| Least voltage across M_ref's cascode in the 100 pA row slot | 0.36 V (tt), 0.43 V (ss_cold), 0.41 V (ss_hot), 0.29 V (ff_hot) |
| Least voltage across the memory cascode while IOUT is read | 0.38 V (tt), 0.37 V (ss_cold), 0.42 V (ss_hot), 0.40 V (ff_hot) |
| IOUT at the dark and 100 pA reads, next stage on 3.7 V | 2.13 and 1.79 V (tt), 1.95 and 1.61 V (ss_cold), 2.16 and 1.80 V (ss_hot), 2.34 and 1.99 V (ff_hot) |
| Memory gate and COL at t = 0, the reset state | 0.976 V (tt), 1.042 V (ss_cold), 1.006 V (ss_hot), 0.904 V (ff_hot), equal because SAMPLE is closed |
| Integrator's deck at its operating point, VDD current with its own 5 uA IBIAS reference | 75.1 (tt), 74.3 (ss_cold), 74.0 (ss_hot), 76.0 uA (ff_hot) |
| Largest voltage across gate and channel of any HV device, 1 uA pixel in the column, ff_hot, VDD 3.6 V | 3.15 V, a bias device from drain to source (`make column_stress` on commit 6e89163, see its page in `doc/`) |
| IOUT 50 ns after STROBE falls, against the strobed value | within 0.0005% of full scale at every corner |
| Extracted wiring capacitance | pixel4 30.1 fF, column_amp 126.0 fF, sample_hold 46.8 fF, bias 288.4 fF, output_mirror 136.6 fF |

### Bright scenes, before and after

Before, the reset sample integrated the light of the 0.9 us between the reset pulse and STROBE, so a pixel lit far above full scale read dark. The pixel is now held in reset through the reset sample, every reset is released at clock 12 with its row deselected, and the frame has 26 slots. The table compares `make signoff` on commit 4817ed3 (before) with `make signoff` on commit 3364436 (after). The design notes give the causes and the other changes that the after column carries.

| Figure | Before | After |
|---|---|---|
| Swing, dark to 100 pA, column bench at tt | 9.47 uA | 11.36 uA |
| Nonlinearity, tt | 1.57% | 1.78% |
| Fixed pattern at 10 pA and dark | 18.9 and 12.2 nA | 38.7 and 38.4 nA |
| Read noise at 85 C | 29.4 to 29.8 e- | 27.0 to 27.7 e- |
| Settling at ss_cold | 0.071% | 0.081% |
| Image lag | 0.012 to 0.060% | 0.011 to 0.024% |
| Supply current, tt | 70.6 uA | 70.5 uA |
| Reset kTC of a read at 27 C | 59 e- (two resets) | 43.5 e- (one reset) |
| Reset feedthrough on the dark read, tt | cancelled between the samples | -34.8 mV, an offset of each pixel |
| Largest IOUT, 300 pA to 1 uA | 20.6 uA at ss_cold, reads falling above 1 nA | 27.1 uA at ss_cold, every read at or above the 100 pA read |

### Sequencer place and route

The sequencer (`rtl/sequencer.sv`, the same RTL that d_cosim runs) is placed and routed by the stock OpenROAD flow on the ihp-sg13g2 platform. The final layout is then timed with one corner loaded at a time, on the flow's extracted SPEF, with 5% early and late derates. The constraints in `flow/constraint.sdc` put 10 fF on every output (a level shifter's input and its wire, estimated) and keep 30 ns of each 100 ns period for the shifter. The figures are from `make flow` on commit 2994b07.

| Figure | Specification | Result |
|---|---|---|
| Detailed-routing and antenna violations | none | 0 |
| Worst setup or hold slack, slow corner (1.08 V, 125 C) | at least 0 ns | 0.375 ns, hold (setup 68.7 ns) |
| Worst setup or hold slack, fast corner (1.32 V, -40 C) | at least 0 ns | 0.128 ns, hold (setup 69.3 ns) |
| Die | | 189.6 x 189.6 um, the flow's default square floorplan, with cells on 41% of the core |

### Run time

The whole-column bench runs 56.6 us: frame 0 and the first three row slots of frame 1. Its post then fits the model at the same corner (about 1 to 2 minutes) and compares it with the reads. Run alone with `signoff sim` on commit d34d020, two corners side by side on this 8-core machine, the bench took 9.0 min at tt (7.9 for the deck, 1.1 for the post) and 10.3 min at ss_cold (8.5 and 1.8), so ss_cold is 0.3 min over the 10 minutes a corner that the column aims at. The deck alone took 6.2 to 7.1 min a corner in `make signoff` on commit d74a8b9 on the machine of that session. It runs on KLU with pivots taken within a tenth of their column's largest entry. On SPARSE, and on KLU at the default pivot threshold, the same bench without the .ic lines took three to four times as long (see the design notes). A reltol 1e-5 run of it at tt read dark, 50 pA and 100 pA within 0.2 nA of the bench's reltol 1e-4 run, 0.003% of full scale (commit 186109f, before the flat start).

In `make signoff` on commit d34d020, with up to nine runs sharing the eight cores, the whole-column bench took 10.2 to 12.0 min a corner (its post 1.2 to 2.0 min of that), and the model bench 2.9 to 5.2 min. The model bench's block runs and transistor reads drive rows through the column's level shifters, which takes two to three times as long as with the PWL lines of the other core benches. The planted output-mirror fault reruns the model bench at each corner in turn, about 10 minutes of wall time. The bright bench took 0.8 to 1.1 min a corner, the exposure bench 0.5 to 0.8 min, the crosstalk bench 0.4 to 0.9 min, the integrator's deck under 0.5 min, and the sequencer bench about 30 s (`make signoff`, commit d74a8b9). The sequencer's flow (`make flow`, also the bench `flow`), which runs every tool on one thread, took 2.1 minutes of wall time and 2.2 core-minutes (1.9 user and 0.3 system) on commit 39b55b4.

The whole `make signoff` of the four configurations, with the fault reruns, DRC, LVS, extraction and the flow, took 22.9 minutes of wall time on this 8-core machine and 95.6 core-minutes (94.4 user and 1.2 system) on commit d34d020. Eight runs at a time slow each other: the whole-column deck took 9.0 to 10.0 min a corner there against 7.9 to 8.5 min alone. On a two-core machine the same work needs about 50 minutes of wall time, within CI's 120 minutes and its 120 core-minutes.

`.ci/run` on a clean clone of commit 36aa725, in an empty folder with an empty HOME, took 21.7 minutes on this 8-core machine and 79.9 core-minutes (78.8 user and 1.1 system). It ran the unit tests and the whole `signoff run` of the four configurations, and each ended in SIGNOFF PASS. Of that, the planted faults took 10.3 minutes, most of it the output-mirror fault's four model benches in turn. An earlier run on commit 6fc5b36, before the model's block runs were driven through the level shifters, took 11.8 minutes and 49.7 core-minutes. On a two-core machine the same work needs about 45 minutes of wall time, within CI's 120 minutes and its 120 core-minutes.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: it runs every bench at every corner and judges each figure against the specification's limits. Only a last line of SIGNOFF PASS is signed off. |
| ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` | every circuit bench |
| Icarus Verilog | the sequencer, run inside ngspice by d_cosim, its own testbenches, and the column model |
| OpenROAD-flow-scripts in `$FLOW_HOME`, with Yosys, OpenROAD and KLayout | the sequencer's place and route on the ihp-sg13g2 platform |
| Python 3 with numpy, scipy, pytest and matplotlib | measurement scripts and their tests; `make` installs them in `build/venv` |

## Use

Run the whole column at typical, with the sequencer, and print its reads and the model's reads beside them:

    make column

After the deck, the bench fits the model at the corner from the same block runs as the bench `model` and prints the model's dark and 50 pA reads against the column's (`model_error_pct` and the row `model_column_50pa`).

Solve the column's operating point in an integrator's plain deck, with every line driven from a kit buffer in the sequencer's reset state and no node inside the column set, and print the memory gate, COL, TAIL, the shifter outputs and how ngspice reached the point:

    signoff sim signoff/navpix.toml integrator --corner tt

Run the tests, which are the unit tests of the measurement scripts and `signoff run` on `signoff/navpix.toml` and on the drawn blocks' own configurations (`signoff/pixel4.toml`, `signoff/sample_hold.toml`, `signoff/bias.toml`):

    make test

Run the shortest bench of every block at the corner crossings (slow and cold at 3.6 V, fast and hot at 3.0 V, and transistors against the opposite corner's passives) and rewrite `doc/crossings.rst` from the runs:

    make crossings

This takes a few minutes with three runs at a time and is not part of CI. The run folders go to `/tmp/navpix_crossings` unless you set `CROSSINGS_OUT`. On commit 33dc84e it recorded 8 misses and no failed run: the linearity bench's M_ref saturation margin at all five crossings, its nonlinearity at ss_hot_bcs (2.23%) and ff_hot_wcs (2.03%), where the specification does not set it, and its balance point at ff_hot_wcs (11.1 mV against 10 mV). `signoff/pending` lists the M_ref margin.

All these commands build what they need from source. Open items stay in `signoff/pending`, which CI prints, and a run that fails only on those ends in SIGNOFF OPEN.

Measure the largest voltage between two terminals of every device of the column in one whole-column transient at ff_hot, and rewrite the page Column device stress in `doc/` from it:

    make column_stress

This target is not part of CI. It runs the column bench through `signoff sim` at ff_hot only, the corner of the highest VDD (3.6 V), with row 3 lit at 1 uA, reruns its deck with every node saved, and exits with status 1 while any device is above 3.3 V across gate and channel, the kit's limit, which it also applies between a MIM capacitor's plates and a resistor's ends. On commit 6e89163, the slice, its two runs took 6 minutes each beside `make signoff` and `make crossings`. No device exceeds 3.3 V across gate and channel (the largest is 3.15 V, a bias device from drain to source), and 94 devices see more than 3.3 V from gate or drain to bulk, where a gate or drain at VDD faces the grounded substrate. The kit's LV devices of the column's two VDDD inverters are reported and not judged, because the kit's files on this machine give them no rating. The page in `doc/` names the commit of its run.

Rerun the whole-column bench at tt with every pixel's source node, between its input device and its select, started at 0.9 V and at 3.3 V instead of where the circuit puts it, and print how far each read moves:

    make source_nodes

This target is not part of CI. The plain run is the bench as CI runs it, and the two reruns add an `.ic` on the sixteen source nodes, which no bench of the project carries. On commit 33dc84e, the slice, the largest change of a read was 2.9 nA (0.03% of full scale) with the nodes started at 0.9 V, and 16.5 nA (the dark read, 0.15% of full scale) with them started at 3.3 V, above TAIL, where each node's junction to the pixel's well conducts while the operating point is solved. The earlier run on commit d2e984e gave 2.6 and 14.5 nA. It took about 14 minutes with the two reruns side by side.

Fit the column model at typical and rewrite its committed parameters, which the sequencer bench reads:

    make model-params

This runs the bench `model` through `signoff sim` at tt. The bench simulates the blocks on their own: the sense node over a frame and its step as its row is selected, each with rows 0 and 1 driven through the column's own level shifters from logic edges on the timing table (`benches/include/logic_rows.spice`), its floor under light from 100 pA to 1 uA and its drop through the closed reset switch, the column's source current and the memory's current on a grid of sense-node (down to -0.8 V), gate and COL voltages, the held current after the transfer edge, the lag of the held current behind a falling sense node, the output mirror with its pedestal, and the read-noise bench at 85 C. It fits the model's parameters with numpy and scipy and runs the model in Icarus with the sequencer at EXPOSE 25, 10, 2 and 1. It then compares the model's reads with transistor reads of the same netlist, driven through the same level shifters: the nine linearity points at tt (dark, 50 pA and 100 pA at the other corners), 1 nA, 10 nA and 1 uA beside a dark row, and a row at EXPOSE 2 lit to gather the charge of a 100 pA frame. Each comparison is printed as a share of the transistors' full scale (`model_1na_pct`, `model_10na_pct`, `model_1ua_pct`, `model_expose2_pct`), with the full scale at each setting (`full_scale_e25_pa` and so on) and the dynamic range over the settings (`dr_exposure_db`). `signoff run` runs the same bench at all four corners. It took 2.9 to 5.2 minutes of one core a corner in `make signoff` on commit d34d020, and 3.4 minutes at tt run alone.

Every fitted curve of the model is clipped to the range that its block run covered, and a state beyond that range (a light above the floor run's 1 uA, for example) stops the model with `$fatal` and a message that names it.

Run the sequencer in Icarus with the column model around it:

    make sequencer

This compiles and runs two testbenches in `build/sequencer`. `benches/sequencer_check.sv` follows the timing table from RST_N, START and EXPOSE alone and compares every output, SELBD included, with it at every clock. It runs two frames at EXPOSE 25 with a second START in mid-row and checks that the frame-1 reads of sixteen rows lit from 0 to 100 pA rise with the light. It then starts at every EXPOSE code from 0 to 31 for two frames, changes EXPOSE in mid-frame over nine frames, sends START in a shutter reset and asserts RST_N in another. Apart from the table, it checks that every RST falling edge comes at the start of clock 12 with its row deselected, and that VALID is high exactly when the read's integration time, from the row's last release to the fall of SAMPLE, is E x 20 - 4 clocks. It prints `failures = N`, and ends at the clock after its first failure, because a sequence off the table can put the column model in a state that its block runs did not cover, where the model stops the run. `benches/sequencer_reset.sv` powers up with START and EXPOSE unknown and counts the unknown output bits while RST_N is low and after it rises, and prints `unknown_outputs = N`. The model's parameters are read from `model/column_model_tt.txt`, which `make model-params` writes. Set `MODEL_PARAMS` to use another file. The script exits with status 1 when a bench does not compile, stops early or prints no figure. It takes about 30 seconds, most of it in the model's reads, and `signoff` runs it as the bench `sequencer`.

Place and route the sequencer with the stock OpenROAD flow, and print its routing violations and its worst slack at the slow and fast corners:

    make flow

The run goes to `build/flow` and starts afresh each time. Its progress and the path of every log go to standard error, and the flow's own log is `build/flow/make.log`. The same script is the bench `flow` of `signoff/navpix.toml`, where `signoff run` gives it a folder of its own.

Build the drawn blocks' GDS (never committed) from their KLayout scripts in `layout/`:

    make gds

Stack the slice's cells under four pixel4 cells as they sit on the chip (`layout/slice.py`, into `build/gds/slice.gds`) and redraw the slice's picture, `doc/layout_slice.png`, which is generated and committed:

    make slice

The stacked GDS is for the picture alone. Its abutments are not checked for DRC or LVS yet.

## Layout of the tree

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `column.spice` joins them |
| `layout/` | one KLayout script a drawn block (pixel4, sample_hold, bias, column_amp, output_mirror), their shared drawing steps and the slice's stacking for its picture |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `model/` | the real-number model of the column and its parameters at tt, which `make model-params` writes |
| `flow/` | the sequencer's OpenROAD flow: its configuration, constraints, routing tracks and the script that runs and judges it |
| `benches/` | ngspice testbenches and their shared fixtures, the model bench's block runs (`benches/model/`), and the Icarus testbenches of the model and the sequencer |
| `scripts/` | measurement code (`measure.py`, `read_noise.py`, `device_stress.py`, `model_fit.py`), the model bench (`model.py`), the sequencer bench, the crossing runs (`crossings.py`), the device stress run and the datasheet plots |
| `tests/` | unit tests, self-written cases and planted faults |
| `signoff/` | the sign-off configurations (the column, and each drawn block), the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes, crossings and column stress reports, layout pictures |
