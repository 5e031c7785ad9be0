* pad_esd, behavioural stand-in (never signed off): 200 fF at the pad, 1 ohm to core.
.subckt pad_esd pad core VDD VSS
Cpad pad VSS 200f
Rm pad core 1
.ends pad_esd
