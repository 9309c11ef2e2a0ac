# Design notes

## Device lengths

The slice has to conduct with a VDDL gate at ss and 0 C and block with a zero gate at ff and 85 C. We swept the drain current of sg13_lv MOS against channel length at both corners (`make sweeps`, scripts/sweep_length.py, schematic devices, W = 1 um, source and bulk grounded).

| L (um) | NMOS on (uA/um) | PMOS on (uA/um) | NMOS off (nA/um) | PMOS off (nA/um) |
|---|---|---|---|---|
| 0.13 | 0.227 | 0.156 | 1.88 | 4.26 |
| 0.18 | 0.958 | 0.285 | 4.29 | 1.28 |
| 0.22 | 1.725 | 0.336 | 6.49 | 0.85 |
| 0.30 | 2.900 | 0.366 | 9.91 | 0.55 |
| 0.50 | 3.864 | 0.329 | 13.1 | 0.33 |
| 1.00 | 3.429 | 0.219 | 12.0 | 0.19 |

On is ss, 0 C, |Vgs| = |Vds| = 0.45 V. Off is ff, 85 C, Vgs = 0, |Vds| = 1.32 V.

The NMOS has a strong reverse short-channel effect. Its threshold falls up to L = 0.5 um, so a longer channel gives both more on-current and more leakage, and the best current per unit of gate area sits near 0.3 um. The PMOS is about ten times weaker than the NMOS at a 0.45 V gate and peaks near 0.22 um, while its leakage keeps falling with length. The minimum-length NMOS has the lowest leakage but also the worst on/off ratio (about 120 against 290 at 0.3 um).

## Failures met

Each entry gives what failed, its cause and the fix.
