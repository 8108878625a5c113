# Extraction time against N (issue 17): where it stands

Issue 17 asks that the N=16 extraction take at most 6x N=1's wall time, with a peak
under 2 GB and the same figures as the flat extraction. `make sweep` (docs/sweep.md)
measures it side by side.

## Standing

| | N=1 | N=16 | N=16 / N=1 | N=16 peak |
|---|---|---|---|---|
| `make sweep`, 4 workers | 18.3 s | 124.0 s | **6.78 (limit 6: not met)** | 346 MB (limit 2 GB: met) |
| the same after issue 24 (decap_cell: five 69 um MIM squares on vg at N=16), commit 1d7f336, `taskset -c 2-7 make sweep JOBS=4` | 18.9 s | 186.3 s | **9.86 (limit 6: not met)** | 380 MB (met) |
| the same after issue 25 (the stab_cell's high-pass damper RHP + CHP), commit d308c7e, `taskset -c 2-7 make sweep JOBS=4` (beside a CI run on cores 0-1) | 21.3 s | 189.8 s | **8.91 (limit 6: not met)** | 382 MB (met) |

Issue 24's decap cell put 1500 um2 of MIM per unit on the gates' net vg, and its plates
and the wide vg track are metal that extresist resolves at every N: N=16's extraction
took 62 s more, N=1's 0.6 s more. Not worked on in issue 24 (noted in its closing note).

What still grows faster than N is Magic's `extresist` on the gnd net: 9.2 s at N=1 and
79.4 s at N=16 (8.6x). Everything else grows about 5x, so a saving elsewhere only
raises the ratio.

## Attempts, each with its figure

1. **Probe searches, extract-stage extresist, ext2spice, metal nets.** Probe searches end
   at the pins; the extract stage's own extresist pass skips the pins' nets; ext2spice
   runs without the GDS; metal nets are found once.
   - N=1 57.0 -> 20.0 s and N=16 331.2 -> 134.1 s, run alone: ratio 5.8 -> 6.7.
   - The netlists are unchanged.
2. **Skip the tap diffusions** (`extresist skip` ptap psd hvptap hvpsd).
   - gnd at N=8: 25.0 -> 23.3 s.
   - It changes the networks, and gains little.
3. **extresist tolerance 1 / 10 / 100 / 1000.**
   - gnd at N=8: 24.2 / 24.6 / 23.2 / 23.1 s; the same network at every value.
   - `simplify off`: 20.2 s against 24.6 s for gnd at N=8.
4. **gnd buses with a via column every 2 um instead of full via fill** (layout change,
   tried in a worktree; DRC 0 at N=1 and 16).
   - N=1 7.8 s and N=16 77.8 s: the ratio rose to 10.
   - gnd's extresist still took 57 s at N=16, with 2.5x fewer gnd nodes.
5. **Hierarchical extraction**: the leaves flattened, the top keeping the leaf instances.
   - Magic's `extract do resistance` + `extract all` took 17.6 s at N=1 and 177.5 s at
     N=16.
   - Every cell's .res.ext held no network (0 rnodes).
   - `extresist cell unit_cell` took 215 s at N=1.
6. **Every device's substrate terminal moved off gnd in the .ext** (is extresist's
   substrate search the quadratic part?).
   - The 189 "Missing substrate connection" searches were gone; gnd at N=8 took 26.9 s
     against 24.6 s, with the same network.
   - It is not the quadratic part.
7. **gnd's network from KLayout** (`extresist ignore gnd`; pex_attach's klayout-network
   path).
   - The N=8 extraction took 19.0 s against 43.5 s.
   - Against the flat Magic extraction at typ / wcs / bcs: Icq -1.2 / -1.1 / -1.3 %, gain
     0.23 / 0.21 / 0.26 dB, Kmin 0.067 / 0.058 / 0.077. That fails the agreement limits:
     0.5 %, 0.05 dB and 0.02.
   - The ballasts' gnd heads see 1.84 ohm to the gnd pin against Magic's 1.12 (median).
   - The dummy MOS gates and MIM plates on gnd lose their path.

## What would reach it

A gnd network that matches Magic's (attempt 7 with Magic's substrate node reproduced and
every gnd terminal attached) would make the extraction grow with N. So would a spatial
split of gnd whose pieces are stitched at the cuts. Magic's own hierarchical path
(attempt 5) gives neither the networks nor the time.
