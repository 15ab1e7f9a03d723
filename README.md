# vaultflop

vaultflop is a library of radiation-hardened 3.3 V standard cells for the IHP SG13G2 process. Every transistor is a thick-oxide sg13_hv_nmos or sg13_hv_pmos, and the cells sit in a row template of their own (site vf_hv_site, 0.48 by 7.14 um) that does not abut the kit's sg13g2_stdcell rows. The central cell is vf_dicedfs_1, a DICE flip-flop whose asynchronous set is split into two paths, S1 and S2, each reaching only its own half of the DICE.

Five cells are drawn and characterised today: vf_inv_1, vf_buf_4, vf_tie, vf_tap and vf_fill_1 (section 3). vf_dicedfs_1 has a schematic, its testbenches and its strike studies, and no layout yet. The other cells of the release are planned, and so is vf_csr16, a 16-bit control and status register in which the library is to be placed and routed in OpenROAD to prove the row cells. `make block` stops with a message until that block is built.

## 1. Setting up

Two commands do all set-up on a fresh clone.

```
make          # venvs, netlists, layouts, LEF, extraction, Liberty and Verilog under build/
make check    # pytest, then signoff run signoff/vaultflop.toml
```

The machine must provide Python 3.11, the SG13G2 kit under `$PDK_ROOT` (the folder that holds `ihp-sg13g2`), and these programs on `PATH`: `make`, `signoff`, `klayout`, `magic`, `netgen`, `ngspice`, `iverilog` and `vvp` (the Verilog tests), `patch` (the planted-fault tests), `git` and `rsync`. `.ci/run` installs `make`, `patch`, `git` and `rsync` with apt when they are missing and stops with a message when any other is absent. `make` creates two virtual environments from pinned requirement files: `.venv` (klayout, numpy, pytest and the Liberty reader liberty-parser) and `.venv-hdl` (hdl21 and ihp-hdl21 7.0.0, which write the schematics). If hdl21 does not install or fails to netlist a cell, the plain SPICE writer in `vaultflop/netlist/spice.py` takes over and writes the same file.

## 2. Sign-off

`signoff` is a tool the project needs. It judges what the build has made: DRC in the kit's deck on each cell, on abutted cells and on the routed block, LVS against the schematic, extraction, LEF, Liberty against fresh ngspice runs, rebuilt views and the specification rows. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the list of open items in `signoff/pending`, which CI prints on every run.

The specification's limits are in `signoff/vaultflop.limits.toml`, an exact copy of the locked file, and the project's own settings are in `signoff/vaultflop.toml`.

## 3. Cells

The table below lists the cells of release 0.1 and 0.2. A cell whose files are missing fails sign-off and keeps its rows on the open list until it is built.

| cell          | function                       | size (um)     | status                      |
|---------------|--------------------------------|---------------|-----------------------------|
| vf_inv_1      | Y = !A                         | 1.92 x 7.14   | drawn and characterised     |
| vf_buf_4      | X = A, four times drive        | 6.72 x 7.14   | drawn and characterised     |
| vf_tie        | HI = 1, LO = 0                 | 1.92 x 7.14   | drawn and characterised     |
| vf_tap        | NWell and substrate ties       | 1.44 x 7.14   | drawn and characterised     |
| vf_fill_1     | filler, one site               | 0.48 x 7.14   | drawn and characterised     |
| vf_dicedfs_1  | DICE flip-flop, split set      |               | schematic and testbenches   |
| vf_dicedfs1_1 | DICE flip-flop, one set line   |               | not built                   |
| vf_maj3_1     | majority of three              |               | not built                   |
| vf_setflt_1   | Schmitt-trigger set filter     |               | not built                   |

A drawn cell passes DRC, abutment, LVS, extraction and the LEF check of sign-off. A characterised cell also has Liberty at the three corners of the specification (tt_3p30V_27C, ss_3p00V_125C and ff_3p60V_m40C) from the project's own ngspice runs on the extracted netlist, and a Verilog model whose path delays come from the typical Liberty. `make block` and `make datasheet` still stop with a message, because the register block and the datasheet are not built yet.

## 4. Sources

Each cell has two independent descriptions, so that LVS compares two sources and never one with itself.

| file                     | holds                                                          |
|--------------------------|----------------------------------------------------------------|
| vaultflop/cells/NAME.py  | schematic in hdl21                                             |
| cells/NAME.spice         | committed netlist, written from the schematic                  |
| cells/NAME.stick         | stick diagram, the layout source                               |
| lef/NAME.lef             | committed LEF abstract, written from the layout                |
| lib/vaultflop_CORNER.lib | committed Liberty of one corner, written by the characteriser  |
| verilog/NAME.v           | committed Verilog model, written from the typical Liberty      |
| vaultflop/template.py    | every number of the row template, with its kit rule            |

The stick format and the template are described in `doc/template.rst`. All builds write under `build/`. The GDS of each drawn cell is `build/gds/NAME.gds`, and the LEF is `build/lef/NAME.lef`. A cell is opened in KLayout with the kit's technology and layer colours by

```
klayout -nn $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyt \
        -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp build/gds/vf_inv_1.gds
```
 `make update` copies the netlists, LEF, Liberty and Verilog files and the kit comparison to their committed paths, and CI never runs it, so a stale committed view fails the `rebuilt` check.

## 5. Documents

| document                  | subject                                                          |
|---------------------------|------------------------------------------------------------------|
| doc/template.rst          | row template and its derivation                                  |
| doc/design_review.rst     | findings of the design review and their cover                    |
| doc/budget.rst            | CI stage times against the budget                                |
| doc/characterisation.rst  | how the Liberty figures are measured                             |
| doc/kit_comparison.rst    | vf_inv_1 and vf_buf_4 against the kit's cells                    |
| doc/sizing.rst            | sizes of vf_inv_1 and vf_buf_4, and why                          |
| doc/dicedfs.rst           | circuit of vf_dicedfs_1 and its set filter                       |
| doc/dicedfs_results.rst   | testbench results of vf_dicedfs_1 (generated)                    |
| doc/recovery.rst          | DICE recovery, disturbance and edge tables (generated)           |
| doc/engine_validation.rst | prepared strike engine against the kit's subcircuits (generated) |

## 6. Benches and studies

`signoff run` runs the specification's own benches, and two of them are the project's strike benches of vf_dicedfs_1. The set-input strike bench setb_strike (`vaultflop/strike/setb.py`) strikes the set tree of vf_csr16 in front of one vf_dicedfs_1. The edge bench strike_edge (`vaultflop/strike/edgebench.py`) strikes the nets of the latch that closes at each clock edge, 0.60 and 0.55 ns before it, in the four states of Q and D. Until vf_dicedfs_1 is drawn both run on the schematic. Sign-off runs each at the six strike conditions and hands it one condition a call through its `SIGNOFF_*` variables, so a bench is run by hand through sign-off, here at the three temperatures of the typical corner:

```
signoff sim signoff/vaultflop.toml setb_strike --corner tt_3p30V_27C --schematic
signoff sim signoff/vaultflop.toml strike_edge --corner tt_3p30V_27C --schematic
```

On two cores the first took 1 min 44 s and the second 14 min when these commands were run for this section. `python -m vaultflop.strike setb --help` and `edge --help` give the same commands and list the variables that a bare call needs.

Every strike run strikes a net only with a drain type that the net has: N+ where the source or drain of an NMOS touches it, P+ where a PMOS does, read from the netlist by `vaultflop/strike/diffusion.py`. The stack node between two NMOS of a writer is never struck as a P+ drain, because no such strike can happen in the cell. Each bench prints how many strikes it left out by this rule, by net and drain type.

Every strike deck of the project is written and run by one engine, `vaultflop/strike/engine.py`. It includes a netlist prepared at run time with one top-level model card for each device of a cell, shared by every copy of the cell (`vaultflop/strike/prepare.py`), in place of the kit's subcircuits, which read the model file in every instance. Setting `VAULTFLOP_ENGINE=kit` runs the same decks on the kit's subcircuits. `.venv/bin/python -m vaultflop.strike.validation` runs the engine's validation set of `tests/cases/engine_set.csv` and writes `doc/engine_validation.rst`, the verdicts changed and the worst differences against the kit engine's results in `tests/cases/engine_reference.csv`. `--reference` makes those results again, and pytest runs a subset of the set in CI.

Two more sets of runs are made while designing and are not part of CI:

| command                                                                | writes                  |
|------------------------------------------------------------------------|-------------------------|
| `.venv/bin/python -m vaultflop.strike.benchtable`                      | doc/dicedfs_results.rst |
| `.venv/bin/python -m vaultflop.strike.recovery`                        | doc/recovery.rst        |
| `.venv/bin/python -m vaultflop.strike.edgetable --netlist FILE --out doc/edge/NAME.rst` | doc/edge/NAME.rst and NAME.csv |

The first runs the testbenches of `benches/` through `signoff sim signoff/benches.toml` at the three corners, in about 20 minutes with the corners side by side. The second measures the recovery tables at six conditions. The third strikes every internal net around both clock edges at six conditions, for the schematic and for the known-bad cell `tests/cases/vf_dicedfs_1_single_copy.spice`, and the recovery document includes both tables. Each prints its progress on stderr, the runs done of the total at each condition, and each checks its output folders, the kit and its inputs before the first run. Ctrl-C or SIGTERM ends a study together with its ngspice runs. Every document carries the checksum of the netlist it was made on, and a test fails when the committed schematic no longer matches the recovery or edge tables or the testbench results. `.venv/bin/python -m vaultflop.strike.edgecases --netlist FILE --case r23|r24` runs one of the two strikes before a clock edge that upset the known-bad cell.
