# Evtrak

Evtrak is a dense-row pass-transistor cell library for IHP SG13G2, together with QA decks that find what the kit's one-layout-at-a-time DRC and LVS miss. The cells sit on an 8-track row template (3.36 um high, 0.48 um site `EvtSite`) that is described in `doc/template.rst`. Every layout is drawn by a Magic Tcl generator with the kit's tech file, and every view is rebuilt from source by make.

The library is signed off by `signoff`, the sign-off command installed on the machine (read `signoff help`). It is configured in `signoff/evtrak.toml` for the library and in `signoff/stress.toml` for the pass-logic cells at the stress corners of the specification, and only a last line of `SIGNOFF PASS` counts as signed off. Items that are not met or not built yet are listed in `signoff/pending`, and `SIGNOFF OPEN` means that everything that failed is on that list.

## Setup and test

On a fresh machine of the chip kind, run these two commands from the project's root:

```
bash .ci/setup
make check
```

`.ci/setup` installs the Debian packages that the build uses (Tcl, tcllib, make) and checks that the machine image provides Magic, KLayout, ngspice, Netgen, OpenROAD with OpenSTA, Icarus Verilog, `signoff`, the IHP SG13G2 PDK under `$PDK_ROOT`, the layer map of the ORFS ihp-sg13g2 platform under `$FLOW_HOME` and the klayout Python module in `$PYTHON_EXE`. `make check` builds and characterises every cell, places and routes the `muxrow` block, runs the own tests (printing `N passed, N failed` and then the listed misses), runs `signoff run signoff/evtrak.toml` and `signoff run signoff/stress.toml`, each whole, and prints the pending list. CI runs both through `.ci/run`.

## Tools

| Tool | Use |
|---|---|
| Magic with the kit's tech file | cell layout, GDS and LEF |
| ngspice with the kit's models | characterisation, described in `doc/characterisation.rst` |
| KLayout and the kit's DRC deck | tests of the template against the kit's rules |
| OpenROAD with the kit's technology LEF | the `muxrow` block flow, described in `doc/block.rst` |
| KLayout Python with the layer map of the ORFS ihp-sg13g2 platform | the routed block's GDS |
| `signoff` | sign-off: DRC, abutment, LVS, extraction, LEF, originality, Liberty and its arcs, logic, the routed block, rebuilt views |
| Tcl with tcllib and tcltest | template check, generators, characteriser, tests |

## Layout of the repository

| Folder | Contents |
|---|---|
| `template/` | `template.tcl` (every template number), `check.tcl` (the numbers against the kit's rule values), `site_lef.tcl` and the generated `evt_site.lef` |
| `cells/` | one Magic Tcl generator and one hand-written SPICE schematic for each cell, and the shared drawing procedures in `common.tcl` |
| `benches/` | the stated benches of `signoff/stress.toml` (ngspice decks and the Tcl scripts that measure their output), described in `doc/selectors.rst` and `doc/ebufn.rst`, and `ebufn_kit.tcl`, which runs the `ebufn_off` deck on the kit's `sg13g2_ebufn_2` |
| `char/` | the characteriser, the Liberty writer, the Verilog generator, the comparison with kit cells and the driven select bench |
| `sizing/` | the schematic-level sizing sweeps of `evt_tgsel_1` and `evt_nsel_1`, described in `doc/selectors.rst` |
| `block/` | the `muxrow` netlist generator, the OpenROAD flow, the row check and the GDS merge |
| `lef/` | committed LEF abstracts, written by Magic and compared with the rebuilt ones at sign-off |
| `lib/` | committed Liberty files, one per corner, written by `char/liberty.tcl` |
| `verilog/` | committed Verilog models, written by `char/verilog.tcl` from the typical Liberty file |
| `signoff/` | the two sign-off configurations, their locked limits files and the pending list |
| `tests/` | tcltest files, the project's own test inputs in `tests/cases/`, deliberate test bugs in `tests/faults/`, and listed misses in `tests/misses/` (known failing cases, run and reported after the other tests without failing the run) |
| `doc/` | the row template guide, the selector and tri-state buffer guides, the characterisation and block guides, and the design review table |

## Make targets

| Target | Action |
|---|---|
| `make` | draws every cell into `build/gds/` and `build/lef/`, writes the site LEF, extracts and characterises the cells, and routes the block |
| `make lib` | the Liberty files in `build/lib/` and the Verilog models in `build/verilog/` |
| `make block` | places and routes `muxrow` into `build/block/` and merges its GDS |
| `make test` | runs the own tests |
| `make signoff` | runs `signoff run signoff/evtrak.toml` and `signoff run signoff/stress.toml` |
| `make check` | own tests, then sign-off, then the pending list |
| `make views` | copies the rebuilt LEF, Liberty and Verilog files over the committed ones |
| `make compare` | characterises the kit's `sg13g2_mux2_1` and `sg13g2_ebufn_2` at typ_1p20V_25C and slow_1p08V_m40C, and compares `evt_tgsel_1` and `evt_nsel_1` with the first and with each other and `evt_ebufn_1` with the second (not part of `make check`) |

After a change to a generator, the template, a schematic or the characteriser, run `make views` and commit the LEF, Liberty and Verilog files, because sign-off fails when a committed view differs from the rebuilt one.
