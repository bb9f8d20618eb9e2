# navpix

navpix is one column of a current-mode active pixel sensor, delivered as hard IP on IHP SG13G2 with the 3.3 V thick-oxide devices (sg13_hv_nmos, sg13_hv_pmos). Sixteen pixels share the column. In each pixel the integrated photodiode voltage drives a PMOS that forms a differential pair with a reference PMOS in the column, so the pixel's output current does not depend on its own threshold. A switched-current sample-and-hold stores the signal current, the pixel is reset, and the reset current is subtracted from the stored one. The difference leaves through a cascode output mirror on top of a 2 uA pedestal. The reset's kTC noise is not cancelled and is reported apart.

The column works from 3.0 to 3.6 V and from -20 to 85 C with a 50 us frame of 25 row slots of 2 us. The sequencer is synthesisable SystemVerilog on the 1.2 V logic supply, and 34 level shifters turn its outputs into gate drive.

## Block diagram

```
 pixel k (x16 as 4 x pixel4)            column
 -----------------------------          -------------------------------------------------
  VRST --[M_rst, RST[k]]--+-- PD[k]      bias: IBIAS -> PMOS mirror -> TAIL 20 uA (filtered)
                          |                    J 20 uA, long PMOS + cascode (filtered)
  TAIL --[M_sel, SELB[k]]--+                   pedestal 2 uA, cascode biases, VMID
                           |
              M_in (PMOS, gate PD[k])    column_amp: M_ref (M_in's unit, gate VREF), select
                           |                         dummy, PMOS cascode -> COL;
                         COLD ---------> M_l1 diode  M_l1 diode on COLD, M_l2 copy into COL

  sample_hold:    cascoded NMOS memory on COL, 3 pF MIM on its gate, switch + half dummy (SAMPLE)
  output_mirror:  XFER switch from COL into M_o (+ 2 uA pedestal), cascoded copy -> IOUT
  level_shifter:  x34, VDDD logic -> VDD drive of SELB, RST, SAMPLE, XFER, stacked on VMID
  sequencer:      SystemVerilog on VDDD, run in ngspice by d_cosim on Icarus
```

RESULTS_TABLE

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

Both commands build what they need from source. Open items stay in `signoff/pending`, which CI prints, and a run that fails only on those ends in SIGNOFF OPEN.

## Layout of the tree

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `column.spice` joins them |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | ngspice testbenches and their shared fixtures |
| `scripts/` | measurement code (`measure.py`, `read_noise.py`) and the datasheet plots |
| `tests/` | unit tests, self-written cases and planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and design notes |
