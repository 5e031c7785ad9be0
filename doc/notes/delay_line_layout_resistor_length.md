# delay_line layout: R1 came out 0.16 um long

Failure: LVS reported XR1 as res_high_po W=1 L=4.51 in the layout against L=4.35 in the
schematic.

Cause: Magic's extraction rule for res_high_po reports the body length plus 0.16 um
(`l=l+0.16` in the kit's sky130A.tech), so a body drawn 4.35 um long between the two contact
heads reads as 4.51 um.

Fix: `poly_res` draws the xhrpoly body 0.16 um shorter than the length it is given, and R1 is
given the schematic's 4.35 um. The heads are 2.16 um long, as the kit's own generator draws
them.
