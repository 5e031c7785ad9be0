# delay_line layout: gate contacts too close to their neighbours

Failure: Magic's full rules reported poly.2 (poly spacing 0.21 um) and li.3 (li spacing
0.17 um) at the gate contacts of the starve devices, the bias mirrors and the transmission gate.

Causes:
1. The gate bars of the starve devices started 0.25 um from the diffusion while the gates ended
   0.13 um from it, which left a 0.12 um poly gap under every gate.
2. A contact pad placed on the last column of the PMOS starve device stood 0.01 um beside the
   end of the gate bar.
3. In the bias mirrors the bar started at the first gate, 0.01 um from the pad of the contact on
   the first column.
4. A poly contact 0.35 um from the diffusion leaves its li pad 0.16 um from the li of the
   diffusion contacts.

Fix: the bars overlap the gate ends (from 0.13 um off the diffusion), start under the first
pad, and no pad is placed past the last gate. Gate contacts sit 0.4 um or more from the
diffusion edge (`y_pgate`, `y_ngate`, the transmission gate's ties).
