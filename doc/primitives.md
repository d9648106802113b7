# Layout primitives

Every procedure lives in the namespace `nookcell`, runs inside Magic with the sky130A technology and takes its sizes in um on the 0.005 um grid. A size off the grid is refused, not rounded. `layout/build.tcl` sources `layout/nookcell.tcl`, runs one build script and exits non-zero on any Tcl error, and `nookcell::write` saves the cell, its GDS, its LEF and a flat copy for the ring check into build/.

## Guard rings

`nookcell::guard_ring CELL TYPE WIDTH HEIGHT RING_WIDTH ?PORT?` writes a ring on its own, and `nookcell::draw_ring` draws the same ring into the cell being built, around an interior whose lower-left corner is given. TYPE is `ptap` (for NMOS) or `nwell` (for PMOS and the pnp). WIDTH and HEIGHT are the clear interior inside the tap.

The tap diffusion, li and met1 are the same frame, so the met1 ring is one piece and serves as the port. Cuts are drawn as single squares, licon and mcon stacked, at a 0.36 um pitch:

- Across a side, as many cuts fit as leave 0.06 um of li and met1 at each edge (li.5, m1.4).
- The top and bottom strips hold the corners. Their cuts stop 0.12 um short of the outer ends, which keeps licon.7 at every corner cut.
- The side strips start one cut space (0.19 um) past the corner cuts, so a side shorter than about 0.43 um has no cut of its own and is fed from the corners.

We first drew the cuts as one contact frame and let Magic place them. That passed on large rings but failed li.5 and licon.7 at the corners of small ones, where a cut fell at the end of a strip. The square cuts hold on every size.

The n-well ring draws its well 0.18 um beyond the tap and across the whole interior, so that PMOS devices placed inside share it.

| limit | value | rule |
|---|---|---|
| ring width | 0.29 um or more | one cut with 0.06 um either side |
| interior | 0.27 um or more each way | difftap.3 across the interior |

Anything under these limits, a negative size, a size that is not a number and a type other than ptap or nwell is refused with an error that names the argument (tests/guard_ring.test).

### Signed cells

| cell | type | interior (um) | ring (um) | port | area (um²) |
|---|---|---|---|---|---|
| guard_ring_p | ptap | 10.0 x 8.0 | 0.50 | VSS | 104.06 |
| guard_ring_p_wide | ptap | 40.0 x 24.0 | 1.20 | VSS | 1136.6 |
| guard_ring_p_narrow | ptap | 0.5 x 0.3 | 0.29 | VSS | 1.50 |
| guard_ring_n | nwell | 10.0 x 8.0 | 0.50 | VDD | 106.33 |
| guard_ring_n_wide | nwell | 40.0 x 24.0 | 1.20 | VDD | 1144.3 |
| guard_ring_n_narrow | nwell | 0.5 x 0.3 | 0.29 | VDD | 1.79 |

The areas are those that `signoff run signoff/primitives.toml` reports. In that run every ring passes drc (KLayout and Magic), pex, lef and rebuilt. Its lvs refuses a cell with no device, so each ring's lvs item stays pending with a 'tool:' row, and `check/port_match.tcl` stands in (see below).

## Port match for cells with no device

`tclsh check/port_match.tcl CELL LAYOUT.mag SCHEMATIC.spice` extracts the layout with Magic (`ext2spice lvs`) and runs netgen with the kit's setup against the hand-written netlist. With no device on either side netgen reports "Cell pin lists are equivalent" even for a renamed or missing pin, so the script ignores that line. It fails unless both circuits hold no device, their net and pin counts agree, and every row of netgen's pin table pairs the same name. A missing file, a netlist netgen cannot read and a report without its summaries or pin table fail too. tests/port_match.test runs it on the six rings and on a renamed, a missing and an extra port, a garbled netlist and the wrong layout.

## Ring check

`tclsh check/ring.tcl FILE.mag ...` reads flat Magic layouts and fails any MOS device or pnp that is not enclosed by a closed loop of the right tap: ptap for NMOS, n-tap for PMOS and the pnp. A pnp is taken to be its emitter, the p-diffusion inside the nbase marker, because the marker also covers the base contact ring. Tap pieces that meet only at a corner do not close a loop, and a gap of one grid step opens it. Each device that fails is named with its position and one of `wrong ring kind`, `missing ring`, `open ring` or `outside ring`. A cell with no device, an unreadable or garbled file, a hierarchical file and a technology other than sky130A fail too. The last line counts the cells checked and failed.

`make ringcheck` runs it on the flat copies of the cells listed in the Makefile's RING_CHECK_CELLS. No signed cell holds a device yet, so the list is empty and the target fails with a usage error, which is why `make check` does not call it yet. tests/ring.test runs the check on the small layouts in tests/cases/.

The check reads tap shape only. It does not look at wells, contacts or ring width, and it decides `open ring` against `outside ring` for the whole cell, so a device whose own ring is open reads `outside ring` where another closed ring exists. A pnp whose base ring is open inside its closed collector ring reads `wrong ring kind`. Non-Manhattan shapes (`tri` lines) are refused as unreadable.
