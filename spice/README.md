# Transistor blocks

Each file here holds one hand-written block as a SPICE subcircuit on the ASAP7
FinFET models. Parents (`clock_divider`, `latch_tree`, `tx_lane`,
`driver_array`, `phase_monitor`) instantiate leaf blocks and are included by
the decks. The only devices outside a leaf block are those of
`held_pass_gate`, the pass gate held on that delays the s0 retime flop's
clock. It is a subcircuit of `latch_tree.sp`, so the mux bench includes that
file and clocks its own s0 flop through the same gate.

## Netlist conventions

| Item | Rule |
|---|---|
| Supplies | Every block has `vdd` and `vss` ports. NMOS bodies go to `vss`, PMOS bodies to `vdd`. |
| Devices | OSDI BSIM-CMG, so instance names start with `N`. Gate length is always `l=20n`; width is set by `nfin`. |
| Junctions | Each source and drain carries its junction geometry: area `nfin * 27 nm * 34 nm`, perimeter `2 * (nfin * 27 nm + 34 nm)`, written with the block's own `fin_area`, `fin_perim` and `end_perim` parameters. |
| Wire load | Every internal net and every output port gets one `{wire_c}` capacitor to `vss`. Parents add none, so each net is loaded once. |
| Passives | Resistors and capacitors are ideal, scaled by `{rspread}` and `{cspread}`. |
| Sizes | The reason for a size sits beside the device as an inline `$` comment. |
| Grouping | `driver_cell` takes `cells=n` and multiplies every fin count, junction and wire capacitor by it and divides every resistor by it, so one instance stands for n cells with the same inputs. |

The corner header (models, temperature, `vdd`, `rspread`, `cspread`,
`wire_c`, `vt_sigma`) comes from the sign-off configuration, so no block
includes a model file.

A device with four fins, for example:

```
.param fin_area=0.918e-15 fin_perim=54e-9 end_perim=68e-9
Nn1 out in vss vss nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ drives 16 gate fins
```
