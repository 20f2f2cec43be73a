# Schematic redraw record

This page is written by `python3 tools/schematic_compare.py --record doc/runs/schematic_redraw.md --revision f74fbd6 fujor_pfd fujor_pump fujor_filter fujor_ring fujor_div23 fujor_bias fujor_outbuf` and is not edited by hand.

## 1. Method

Each cell was netlisted twice with the commands of `make netlists` (xschem, then tools/netlist.py): once from the schematic at revision f74fbd6, the last one before the cells were drawn with wires, and once from the schematic in xschem/ when this page was written. The two netlists were compared as graphs. Devices are matched by kind, model, value and every parameter, port nets by their place in the port list, and the other nets through their connections, with net and instance names ignored. Drain and source of an N device count as one terminal class, because the kit's BSIM-CMG FinFETs are symmetric. Colour refinement narrows the candidates and a backtracking search must then find one exact mapping of devices and nets. netgen is not used, because it skips the N instances of the kit's OSDI devices.

## 2. Cells

The device counts include the wire-load capacitors that tools/netlist.py adds, one for each signal net.

| Cell | Devices before | Devices after | Nets before | Nets after | Match |
|---|---|---|---|---|---|
| fujor_pfd | 50 | 50 | 21 | 21 | yes |
| fujor_pump | 68 | 68 | 32 | 32 | yes |
| fujor_filter | 8 | 8 | 4 | 4 | yes |
| fujor_ring | 94 | 94 | 40 | 40 | yes |
| fujor_div23 | 46 | 46 | 24 | 24 | yes |
| fujor_bias | 25 | 25 | 12 | 12 | yes |
| fujor_outbuf | 13 | 13 | 7 | 7 | yes |
