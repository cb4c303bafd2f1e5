# Array floorplan

One side of one phase (`scpa_array`) is a grid of 18 x 18 places on the unit's 4.92 um pitch, 88.56 um square. The inner 16 x 16 places hold the 255 units and one free place, and the outer ring holds 68 dummies with both plates on vss. `layout/scpa_array.plan` gives the owner of every place, the bottom-plate tracks of every column and the place of every switch cell. The generator `layout/scpa_array.tcl` draws from it, and `tclsh eldtrim/eldtrim.tcl placement` checks it. `make floorplan` draws `doc/array_floorplan.svg` from it.

![Array floorplan](array_floorplan.svg)

## Places

Columns and rows of the inner grid are counted from 0 at the lower left, so the centre lies between columns 7 and 8 and rows 7 and 8. Every cell except the 1-unit cell is point-symmetric about the centre, so its centroid lies exactly on it and a linear gradient in any direction moves no cell's weight.

| cells | places |
|---|---|
| T0 to T11 | column pairs c and 15 - c for c = 0 to 5: one cell takes the upper half of column c and the lower half of column 15 - c, the other the upper half of 15 - c and the lower half of c |
| T12 | column 7 rows 0 to 7 and column 8 rows 8 to 15 |
| T13 | column 7 rows 11 to 15, column 8 rows 0 to 4, column 6 rows 13 to 15 and column 9 rows 0 to 2 |
| T14 | column 6 rows 0 to 7 and column 9 rows 8 to 15 |
| B3 (8 units) | column 6 rows 8 to 11 and column 9 rows 4 to 7 |
| B2 (4 units) | column 7 rows 9 and 10 and column 8 rows 5 and 6 |
| B1 (2 units) | column 6 row 12 and column 9 row 3 |
| B0 (1 unit) | column 7 row 8, next to the centre |
| free place | column 8 row 7, a unit whose bottom plate sits on vss, so that it is never switched, adds 4.61 fF to the top plate as an off cell would, and lets its row of the top plate run through 16 equal units |

The placement check fails unless every cell's centroid lies within a quarter pitch of the centre, B0 takes one of the four places around it and the free place's column has a vss track. It prints the INL and DNL that a 1 % linear capacitance gradient gives along x, y and each diagonal (edge to edge, or corner to corner). For this plan the worst is 0.0003 LSB, from B0 alone.

## Unit and top plate

A unit is the cap_cmim of the sizing table with its Metal5 bottom plate (2.90 um square) and a TopMetal1 pad with one arm on each side, running from edge to edge of the place. The arms of a row join into one TopMetal1 line of 16 units. Two TopMetal2 straps, on the boundary between columns 0 and 1 and between columns 14 and 15, join the 16 lines with a TopVia2 each, over the gap between plates. There is no vertical TopMetal1, so nothing of the top plate passes over the gap between two rows. The right-hand strap, which faces the block's vertical axis, takes the top plate out over a row gap across the ring on TopMetal2, and then on TopMetal1, 10 um wide, under the right-hand rail straps to the top port at the array's right edge.

## Bottom plates

Every column has four Metal4 tracks under its plates, 0.40 um wide and 0.30 um apart, inside the plate's footprint, along the whole height of the inner grid. A column's tracks belong to the cells that own places in it, and the free slots carry vss, between the two cells of every outer column. A column and its mirror hold the same cells in mirrored slots. So every unit has the same four tracks under it, a track of its own cell among them.

Each unit reaches its cell's track through a Metal5 tab, 0.5 um wide, from its plate's lower edge down into the gap below, and one Via4 on the tab 0.86 um from the MIM, because a via must not touch the MIM's bottom plate. Every gap between two rows of plates holds a vss shield on Metal5, 0.5 um wide, across the whole grid and joined to the ring at both ends, so that the tracks see the top plate only at the plates' edges and each unit brings the same piece of tab into the gap. The vss tracks end in a Via4 on the shield below the first row.

Each cell's track leaves the grid under the ring on the side of its cell's switch, into a channel of Metal5 buses (0.6 um wide on a 1.0 um pitch) between the ring and the switch row. A cell's bus joins its tracks (two, or four for T13) by a Via4 each, and a Metal4 stub on a column boundary joins the bus to the switch's bottom-plate pad.

## Switch cells

The switch cells stand in one row on each side, on places of three pitches (14.76 um). Place p starts 4.02 + 14.76 p um right of the ring's left edge, which puts a 16-unit cell's bottom-plate pad on a column boundary. The bottom row holds T0 to T8, the top row, drawn upside down, T9 to T14 and B3 to B0, with their tops (bottom-plate pad, vdd_pa and vdd) toward the grid. The 1.64 um gap between two 16-unit cells carries the cells' data and LO jogs. The binary cells are shorter, so their vss rails are drawn out to the row's outer edge.

## Rails, data and LO

| net | in a row | joined |
|---|---|---|
| vdd_pa | each switch's Metal1 rail, widened by 1.6 um of Metal1 outside the cell, meets a TopMetal2 strap through one via array 8 um long; the strap, about 20 um wide, reaches from 7.5 um into the row over the channel and the ring to 2 um short of the top plate's straps | a TopMetal2 strap 20 um wide at each end of the rows, so that each row is fed from both ends; the left one holds the port |
| vss | as vdd_pa along the row's outer edge, through a via array along the switch's whole width, the strap 20 um wide reaching 12.5 um past the row | a TopMetal2 strap 20 um wide at each end, 5 um further out than vdd_pa's; the ring joins the left one through a TopMetal1 stub from a left ring dummy |
| vdd | each switch's Metal2 rail meets a Metal3 strap through one via array | a Metal4 line left of both rows |
| lo | a Metal3 bus a row, 1 um from the nearest data track | a Metal2 line left of both rows |
| th[i], bin[i] | each cell's data line turns outward in Metal2 in its gap to a Metal3 track of its own in the row | the tracks end at the array's left edge, where they are labelled |

A switch meets each rail only through its own via array, with no Metal1 or Metal2 bridge to the next switch, so that each rail is a tree and extracts in few pieces.
