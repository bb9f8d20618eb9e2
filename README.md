# navpix

navpix is one column of a current-mode active pixel sensor, delivered as hard IP on IHP SG13G2 with the 3.3 V thick-oxide devices (sg13_hv_nmos, sg13_hv_pmos). Sixteen pixels share the column. In each pixel the integrated photodiode voltage drives a PMOS that forms a differential pair with a reference PMOS in the column, so the pixel's output current does not depend on its own threshold. A switched-current sample-and-hold stores the signal current, the pixel is reset, and the reset current is subtracted from the stored one. The difference leaves through a cascode output mirror on top of a 2 uA pedestal. The reset's kTC noise is not cancelled and is reported apart.

The column works from 3.0 to 3.6 V and from -20 to 85 C with a 50 us frame of 25 row slots of 2 us. The sequencer is synthesisable SystemVerilog on the 1.2 V logic supply, and 34 level shifters turn its outputs into gate drive.

## Block diagram

```
 pixel k (x16 as 4 x pixel4)            column
 -----------------------------          -------------------------------------------------
  VRST --[M_rst, RST[k]]--+-- PD[k]      bias: IBIAS -> long PMOS diode -> J 20 uA + cascode
                          |                    and pedestal 2 uA (filtered); NMOS mirror ->
  TAIL --[M_sel, SELB[k]]--+                   TAIL 20 uA (filtered); cascode biases, VMID
                           |
              M_in (PMOS, gate PD[k])    column_amp: M_ref (M_in's unit, gate VREF), select
                           |                         dummy, PMOS cascode -> COL;
                         COLD ---------> M_l1 diode  M_l1 diode on COLD, M_l2 copy into COL

  sample_hold:    cascoded NMOS memory on COL, 3 pF MIM on its gate, switch + half dummy (SAMPLE)
  output_mirror:  XFER switch from COL into M_o (+ 2 uA pedestal), cascoded copy -> IOUT
  level_shifter:  x34, VDDD logic -> VDD drive of SELB, RST, SAMPLE, XFER, stacked on VMID
  sequencer:      SystemVerilog on VDDD, run in ngspice by d_cosim on Icarus
```

## Results

Every figure below is from schematic transistors with estimated wire loads, simulated by `signoff run` on commit 2719071 unless the row says otherwise. Open rows are listed in `signoff/pending` with their reasons.

| Figure | Specification | Result | Run |
|---|---|---|---|
| Whole column with its sequencer reads dark, 50 pA and 100 pA in order | rising reads at every corner | met at tt (2.13, 6.89, 11.58 uA; pass figure from commit da554d7, which mended its comparison); open at ss_cold, where the operating point does not converge, and at ss_hot and ff_hot, where ngspice stops with 'timestep too small' | column bench, four corners |
| Output swing, dark to 100 pA | at least 6 uA | 9.44 uA at tt; 8.77 uA at ff_hot from a run that stopped later; open at the other corners | column bench |
| Nonlinearity, endpoint fit over nine points | within 2% | 1.44% | linearity bench, tt |
| Fixed-pattern sigma at 10 pA | within 60 nA | 48.1 nA over 28 of 30 samples; 2 samples stopped, so the row is open | fpn bench, tt, 30 seeds |
| Read noise at the sense node, 85 C, estimate from .noise | within 60 e- | 34.6 e- (tt), 34.7 e- (ss), 35.4 e- (ff) | noise bench, four corners at 85 C, commit 27577b9 |
| Row settling, both samples | within 0.5% | open: the operating point at ss_cold does not converge; 0.08% in a development run at tt | settling bench, ss_cold |
| Column supply current over a row | within 120 uA | 72.8 uA | column bench, tt |
| Sample-and-hold phase margin, dark pixel | at least 60 deg | 88.8 to 89.0 deg | stability bench, four corners |
| Model against transistors | within 3% | not built yet | |
| Level shifter at ss, -20 C, VDD 3.6 V, VDDD 1.08 V | switches | switches, 4.5 ns | level_shifter bench |
| Largest voltage on a shifter device at VDD 3.6 V | at most 3.3 V | 2.99 V | level_shifter bench, four corners |

Other figures of the same run:

| Figure | Value |
|---|---|
| Sense-node capacitance | 11.4 fF |
| Reset kTC noise, computed as sqrt(kTC)/q from that capacitance | 43 e- at 27 C, 47 e- at 85 C |
| Sense-node window, dark to full scale | 1.058 to 0.621 V, middle 0.840 V against VREF 0.85 V |
| Pair balance point against VREF | +0.45 mV |
| Hold kT/C share of the read noise | 1.8 to 2.0 e- (commit 27577b9) |
| Largest share of the read noise | the memory, 31 to 33% (commit 27577b9) |
| Hold-phase IOUT in the noise bench, 85 C | 2.04 to 2.10 uA (commit 27577b9) |
| Pixel's own sense-node leakage at the dark level, 85 C | 1.80 to 2.04 fA (commit 27577b9) |
| Image lag, a dark read after a 100 pA frame | 1.32% of full scale (open) |
| IOUT 50 ns after STROBE falls, against the strobed value | -0.003% of full scale |
| Least voltage across the tail during a read | 0.69 V at tt |
| A 1 nA pixel against a 100 pA pixel | 19.16 uA against 11.27 uA |

One whole-column transient (203 us, four frames and a dark frame) took 34 minutes at tt on commit da554d7 with one other run on the machine, and 36 minutes inside the whole run. A whole `signoff run` took about 72 minutes on 8 cores, set by the whole-column runs and by the settling bench's 40-minute limit at ss_cold. This is longer than the 20 minutes aimed at, and the whole-column bench is the one to shorten.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: it runs every bench at every corner and judges each figure against the specification's limits. Only a last line of SIGNOFF PASS is signed off. |
| ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` | every circuit bench |
| Icarus Verilog | the sequencer, run inside ngspice by d_cosim |
| Python 3 with numpy, scipy, pytest and matplotlib | measurement scripts and their tests; `make` installs them in `build/venv` |

## Use

Run the whole column at typical, with the sequencer, and print its reads:

    make column

Run the tests, which are the unit tests of the measurement scripts and `signoff run` on `signoff/navpix.toml`:

    make test

Run the shortest bench of every block at the corner crossings (slow and cold at 3.6 V, fast and hot at 3.0 V, and transistors against the opposite corner's passives) and rewrite `doc/crossings.rst` from the runs:

    make crossings

This takes a few minutes with three runs at a time and is not part of CI. The run folders go to `/tmp/navpix_crossings` unless you set `CROSSINGS_OUT`.

All these commands build what they need from source. Open items stay in `signoff/pending`, which CI prints, and a run that fails only on those ends in SIGNOFF OPEN.

Measure the largest voltage between two terminals of every device of the column in one whole-column transient at ff_hot, and rewrite the page Column device stress in `doc/` from it:

    make column_stress

This target is not part of CI. It runs the column bench through `signoff sim` at ff_hot only, the corner of the highest VDD (3.6 V), reruns its deck with every node saved, and exits with status 1 while any device is above 3.3 V. The other corners have not been run. On commit 98331e4 it took about 12 minutes on one core and found 87 devices above 3.3 V, each of them from gate or drain to bulk, while no device exceeds 3.3 V across gate and channel.

## Layout of the tree

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `column.spice` joins them |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | ngspice testbenches and their shared fixtures |
| `scripts/` | measurement code (`measure.py`, `read_noise.py`, `device_stress.py`), the crossing runs (`crossings.py`), the device stress run and the datasheet plots |
| `tests/` | unit tests, self-written cases and planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and design notes |
