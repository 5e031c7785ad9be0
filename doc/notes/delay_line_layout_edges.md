# delay_line layout: cell edges, lone vias and the m4 straps

Failures met in Magic's full rules while the stage was placed in rows:
1. diff/tap.10 and li.5 at the ends of the tap strips: the n tap ran to the cell edge, where the
   n-well ends, and the li stopped flush with the contacts.
2. met3.6 (m3 area 0.24 um2) at the via stacks from the m4 supply straps to the rails of the
   periphery row and at the tap of XCB1's top plate, where the m3 is only the via's landing.
3. met4.2 (m4 spacing 0.3 um) between the VDD strap at a row end and the top-plate m4 of the
   first stage of a mirrored row, 0.11 um apart once that m4 was stretched to the last unit.

Fixes: tap diffusion, li and contacts stop 0.2, 0.24 and 0.32 um short of the cell edge; every
lone via stack gets a 0.6 x 0.5 um m3 pad; the top-plate m4 of a stage stops 0.5 um past the
last unit's MIM, which keeps 0.4 um to the straps in either orientation.
