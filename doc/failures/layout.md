# Layout failures

The charge pump cp is drawn by layout/cp.tcl, which Magic runs in batch (`make layout`) to write build/layout/cp.gds. The cell is a stack of rows. Each row holds groups of diffusion strips inside their own guard ring: a ptap ring around the NMOS groups, and an ntap ring in every N-well. Gates are contacted below the diffusion and sources and drains above it, each on a Metal2 track of its net. Nets that leave a row, or that have both a gate and a drain track in one row, are joined by a vertical Metal3 spine.

From the bottom, the rows hold the VBN and VBNC capacitors, the bias mirror in three rows of 0.5/4 um units, the DN stack with the offset sink, the switches and the logic (with the VDD well of the logic PMOS at its right end), the hv switch and UP sources with the cascode wells, and at the top the VBP and VBPC capacitors. MPUP is split in two halves around MPREF, MPM2 and MPM3, and MNDN in two halves around MNOF, MNREF and MNB4. Both arrays have dummies at their ends with gate, source and drain on the rail. The preset cascode MNSPC shares one strip with MNSPHI, and its four fingers alternate between OUT and NPRE. The start-up device MPSU is one strip in the VCC well of the UP sources, past the right dummy.

The sign-off run (`signoff run signoff/cp.toml --only drc,lvs,pex`) gives, on the layout of e8954b9:

| Check | Result |
|---|---|
| drc | no violation (KLayout deck) |
| lvs | 72 devices and 21 ports match |
| pex | extracted netlist written, no wire resistors (parasitics "c") |
| cp.area_um2 | 8425 (85.3 x 98.8 um) |
| cp.wiring_fF | 962 |

## Contacts of abutting ptap rings

The first GDS gave 3655 Metal1 spacing errors (M1.b) and 2650 contact spacing errors (Cnt.b) in Magic's DRC, all where two NMOS rows met.

- Cause: each row drew its own ring, and the rings of stacked rows touched. The two contact lines were then 0.14 um apart and the two Metal1 lines closer than 0.18 um.
- Fix: rows of ptap rings overlap by one ring width, so that neighbouring rows share one side of their rings.

## ThickGateOx narrower than 0.86 um

The first sign-off DRC found one TGO.f violation (minimum ThickGateOx width 0.86 um) at (11.06, 104.19) um, on the top side of the hv group's ring.

- Cause: Magic writes ThickGateOx by growing every thick-oxide diffusion by 0.27 um, and the hvnsd ring counts as one. Along a side of the ring with only tracks beside it, a 0.30 um ring gave a 0.84 um strip of marker.
- We first tried to draw the marker as one rectangle through Magic's MASKHINTS_THKOX property. In a small test cell the GDS then held a marker tens of microns across that did not follow the box given, so we dropped it.
- Fix: every guard ring is 0.36 um wide, which makes the strip 0.90 um.

## False junction area on the dummy switches

Before the fix, the extracted netlist gave the DN dummy switch MNDD as = 94.2 um² and ps = 733 um, and the UP dummy MHDU as = 42.8 um², against at most 1.52 um² for the other devices on those nets.

- Cause: for a device whose source and drain are one net, Magic's extraction gives the whole Metal1 area and perimeter of that net as the source junction (the node of SD held 94.19 um² of Metal1). The strips were aligned at the bottom of each row, so the short strips of switches and dummies reached their tracks through long Metal1 stubs past the 16 um cascodes.
- Fix: strips are aligned at the top of the row, so every source and drain stub ends just above its own strip. MNDD now carries 40.6 um² and 321 um, MHDU 31.9 um², and the wiring fell from 1005 to 950 fF.

The remaining area on SD and SU is still larger than the diffusion drawn. Simulations of the extracted netlist therefore see more capacitance on the sources of the DN and UP switches than the layout has. The extraction is signoff's own, so the item stays on the pending list as a tool item. As the stand-in check, the cp bench's deck at tt was rerun by hand on the same extracted netlist with those two devices given the areas of their siblings (as = 0, which the kit's model fills in from w). It read 0.897 % against 0.837 % as extracted, both far inside the 10 % limit.

## Merged extraction for the benches

The benches now simulate the project's own extraction instead of signoff's. `layout/extract.tcl` reads the drawn GDS back into Magic and extracts capacitance with ext2spice, and `layout/merge_parallel.py` folds the fingers of each parallel device into one device with m equal to the finger count. Both run in `make layout`, and `extracted` in signoff/cp.toml and signoff/sikor.toml points at the result, so signoff matches it against the schematic before any bench uses it.

- Drain and source swap freely, so each finger's junction areas are taken in its own orientation and summed, then divided by m.
- Fingers of unequal width become one device with their widths and areas summed and m = 1.
- Dummies with all four terminals on one net have no electrical effect and are dropped.
- Couplings that Magic writes as zero are dropped.
- A finger whose drain and source are one net gets the smaller of its two junction areas and perimeters on both sides. This takes out the false area described above (MNDD and MHDU), because both sides of such a finger are drawn alike. The item pex-dummy-junction closes with it.

On the layout of commit bfaf7de the merge gave 70 devices from 192 fingers, with 12 shorted dummies dropped and the same 494 capacitors as signoff's extraction. A pump bench run at tt (`signoff sim signoff/sikor.toml pump --corner tt --samples 0 -j 1`, run beside an equal run on signoff's extraction, both on the shared machine) took 110 s against 219 s and read pump_slope_pvt 1.636 % against 1.657 %. Its other figures agreed within 0.007 ns and 0.13 uA. That run came before the dummy fix.

## Preset cascode

The preset cascode MNSPC and the new net NPRE were drawn into the NMOS preset strips of the DN row, with no change to the cell's outline. A full `signoff run signoff/cp.toml` (run folder /work/runs/pump/signoff_cp) ended SIGNOFF PASS. DRC found no violation, LVS matched 71 devices and 21 ports, and the planted trim-leg fault was caught by LVS. The cp bench on the extracted pump read 1.151, 0.903 and 0.806 % at tt, ss_hot and ff_cold.
