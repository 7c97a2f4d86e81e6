# Leaf schematics

The thirteen leaf cells are xschem schematics in `xschem/`, one block a sheet, and each `.sch` is
its own source. They are drawn with wires for the signal paths, the positive supply at the top of
each group and VSS at the bottom, mirrored and differential pairs side by side, and labels only for
ports, supplies and nets that cross the sheet. The reason for each size is a short note beside the
device. `make netlists` writes `build/netlist/CELL.spice` from each sheet with the kit's xschemrc.

Every inner net keeps a name of its own (a lab_wire label on its wire), because the benches and the
SPICE levels above probe inner nets by name. Supplies use lab_pin, since xschem's vdd and gnd
symbols add `.GLOBAL` lines to the netlist.

## Redraw from the generated sheets

Until commit 55eb6a8 the sheets were written by Python scripts as devices on a grid joined only by
labels. Each cell was redrawn by hand in the xschem file format, and its netlist was compared with
the netlist that `make netlists` gave at 55eb6a8. The one intended change is in cp: its 13
estimated wire loads (cap_cpara, 1 to 5 fF) were removed before the redraw, because the pump is now
drawn and its extraction replaces them, so cp is compared with the netlist of 55eb6a8 less those
13 lines.

Two comparisons were run for every cell after the last edit:

- netgen with the kit's setup file, `netgen -batch lvs "BEFORE.spice CELL" "build/netlist/CELL.spice CELL" $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl CELL.out`
- a text comparison of the sorted device lines (instance name, nets in order, model and every
  parameter, with continuation lines joined) and of the `.subckt` and `*.PININFO` lines

The kit's netgen setup ignores the cparasitic wire loads and does not compare the parameters of
the kit's black-box devices (npn13G2, rppd, cap_cmim), so the text comparison is the one that
covers them.

| Cell | Device lines before / after | Devices netgen compared | netgen | Text comparison | Wires | Labels (lab_pin + lab_wire) |
|---|---|---|---|---|---|---|
| bias | 45 / 45 | 36 | Circuits match uniquely | identical | 251 | 20 + 11 |
| cml2cmos | 10 / 10 | 10 | Circuits match uniquely | identical | 48 | 6 + 3 |
| coil | 10 / 10 | 10 | Circuits match uniquely | identical | 24 | 2 + 5 |
| cp | 70 / 70 | 70 | Circuits match uniquely | identical | 380 | 48 + 34 |
| div23_cml | 80 / 80 | 55 | Circuits match uniquely | identical | 236 | 102 + 27 |
| div23_tspc | 64 / 64 | 42 | Circuits match uniquely | identical | 218 | 80 + 24 |
| lpf | 6 / 6 | 6 | Circuits match uniquely | identical | 20 | 0 + 1 |
| outbuf | 46 / 46 | 46 | Circuits match uniquely | identical | 187 | 29 + 12 |
| pfd | 59 / 59 | 44 | Circuits match uniquely | identical | 307 | 28 + 16 |
| refdiv2 | 91 / 91 | 66 | Circuits match uniquely | identical | 537 | 63 + 21 |
| retime_cml | 76 / 76 | 76 | Circuits match uniquely | identical | 269 | 44 + 22 |
| vco | 93 / 93 | 79 | Circuits match uniquely | identical | 379 | 52 + 30 |
| vcobuf | 26 / 26 | 26 | Circuits match uniquely | identical | 91 | 22 + 5 |

No netgen report holds a property error. Most of the lab_pin labels in the divider cells tie the
bulk of a pair device to a supply that is not its source.

The planted faults on pfd and lpf were rewritten against the new sheets. Each applies with
`patch -p1` to a copy, and the patched netlist equals the patched netlist of 55eb6a8 on both
comparisons (MPUOB and MNUOB at a fifth of their width in pfd, R1 at half its length in lpf).

The sheets were also exported to SVG with `xschem --svg` and read as images. Wire crossings carry no
junction dot. In the kit's MOS symbols the bulk pin lies inside the parameter text, so a bulk label
or wire overlaps that text on some devices.
