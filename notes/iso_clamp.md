# iso_clamp layout and sign-off

The clamp is drawn as seven gate columns in two rows, with the NMOS devices over VSS and the PMOS devices under VDDH. Each column is a PMOS over an NMOS on one poly gate, with the gate contact on the left of the gap between the rows and the drains joined by a Metal1 strap on the right. Signals cross the gap on two Metal2 tracks. The NAND's stack node (nand_mid) runs in Metal1 between the NMOS row and the VSS rail, under XMN2's drain strip. The well and substrate taps sit at the right end of the rails.

Every device keeps its schematic size. The two estimated 10 fF wire loads on ISO and PRE_N are gone from the schematic, and the layout script is `layout/iso_clamp.py`.

## Results

Every figure below comes from the extracted clamp at commit 0784d39.

| Item | Result | Run |
|---|---|---|
| Area | 63.8 um2 (goal at most 100) | `signoff run -j 1 signoff/iso_clamp.toml` |
| DRC | no violation in the kit's KLayout deck | same run |
| LVS | 14 devices and 6 ports match | same run |
| Wiring capacitance | 6.89 fF, capacitance only | same run |
| Planted fault iso_narrow_pulldown | caught by LVS (XMN5 at 0.6 um against 0.8 um) | same run |
| Verdict | SIGNOFF PASS | same run |

The glitch row runs the supply testbench (the whole bank, VDDL 0 to 0.5 V in 1 us and a 1 us collapse) with the extracted clamp driving the extracted array, and vddl_detector and bias_ref as schematics.

| Corner | Glitch (% of VDDH) | Limit |
|---|---|---|
| tt | 2.40 | 10 |
| ss_cold | 3.21 | 10 |
| ff_hot | 1.87 | 10 |

We also ran the bank configuration at tt with the clamp's layout key set. The supply run was made from the working tree just before it was committed as 8f87249, and the system run at 0784d39:

| Testbench | Figures | Run |
|---|---|---|
| supply | glitch 2.40% of VDDH, wake 0.31 us, collapse 0 us | `signoff sim signoff/flusi.toml supply --corner tt` |
| system | 0 errors | `signoff sim signoff/flusi.toml system --corner tt` |

Both runs simulated the extracted array and clamp, and the schematics of bias_ref, vddl_detector and the kit's standard cells. Before the array was listed in the clamp's configuration, one tt run of that configuration took the array from its schematic and gave a glitch of 2.86%.

## Configuration

- signoff takes a listed cell from its extraction and every other block from the deck's own includes. For that reason, shifter_array is listed in `signoff/iso_clamp.toml` with its layout, so that the clamp drives the drawn array. bias_ref and vddl_detector stay out of the list and reach the deck as schematics through flusi_bank.
- The run prints a note that the supply deck holds 103 kit devices that are in no layout. They belong to the schematic blocks, the standard cells and the testbench's drivers and loads.
- Listing the array also puts it through DRC, LVS and extraction in this configuration. Its DRC took 825 s of the run, alongside the simulations.

## Run time

The whole configuration took 1229 s (20.5 minutes) wall time with `-j 1`. The three corners of the supply testbench ran one after another at about 7 minutes each (1223 s in total), and the DRC of both cells ran alongside them. During the first 3 minutes one more run of ours (the bank's system testbench) shared the machine, as did the other helpers' jobs throughout. The configuration was not timed with `-j 2`.

Single tt runs of the supply testbench took 6 min 50 s (clamp configuration) and 6 min 36 s (bank configuration). The system testbench at tt took 2 min 51 s.

## Design failures

None were met. The first DRC of the layout failed on three layout rules, and we fixed each in the drawing:

- NW.e: the NWell stopped 0.2 um past the well tap, so it was widened.
- Gat.b: a 0.065 um notch formed between the gate contact pads on the upper track and the PMOS gate ends, so the PMOS row was moved up by 0.1 um.
- M1.e: the stack node ran 0.19 um from the VSS rail over more than 1 um, where 0.22 um is required, so both the node and the NMOS row were moved up.

## Layout picture

`doc/iso_clamp.png` was made with `$PYTHON_EXE scripts/layout_png.py build/gds/iso_clamp.gds doc/iso_clamp.png --width 800 --height 400`. The Makefile's layout-png target still draws the array only.

## Planted fault clamp_crowbar

Now that the clamp is simulated from its layout, `tests/faults/clamp_crowbar.patch` changes the layout as well as the schematic. In column 5 the poly is cut between the VDDL_OK contact and XMP6, and XMP6's gate gets its own contact, which drops to the VSS rail on Metal3.

We checked the patch on a patched copy of the tree:

| Item | Result | Run |
|---|---|---|
| DRC | no violation | `signoff run -j 1 signoff/iso_clamp.toml --only drc,lvs` |
| LVS | 14 devices and 6 ports match the patched schematic | same run |
| Model energy at tt | 913 fJ (limit 150), so row model_energy catches the fault | `signoff sim -j 1 signoff/flusi.toml model --corner tt` |
| ok_n and VDDH current at tt | 0.164 V and 54 uA, with VDDL_OK at 1.2 V and STBY low | ngspice operating point of the extracted, patched clamp |

The whole faults check of `signoff/flusi.toml` was not run.
