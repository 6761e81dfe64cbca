# stack_ron, attempt 2: the folded core

The core was folded into two mirrored halves around a shared 6 um drain sheet, with the vss sheets
joined by a column and the drain leaving on an m5 strap from its middle, so that the stack current
no longer ran along 87 um of sheet to a single port point. The stack's on-resistance read 6.90 ohm
at ss_hot against 6.85 ohm for the strip core (ports bench, resistance extracted). A script that
injects the stack current evenly at the device terminals put about 0.19 ohm in the switch's
source contacts and 0.25 ohm in the sw_x contacts alone, because Magic counts each diffusion licon
as 185 ohm, so the contacts by themselves exceed the 0.25 ohm budget. Design notes, "Folded core,
tried and not taken".
