# stack_ron, attempt 3: taller vss and drain sheets

On the strip core with the driver cascode of 8 fingers, the vss and drain sheets (m1 to m4) were
drawn 5 um tall instead of 3 um, which lowers their resistance across the strip by 40 %. The
stack's on-resistance read 6.17 ohm at ss_hot against 6.33 ohm with 3 um sheets (ports bench,
resistance extracted, `signoff sim signoff/pa_core.toml ports --corner ss_hot`), 0.91 ohm over the
devices' own 5.26 ohm against the 0.25 ohm budget. That probe also broke the wide-metal spacing
rules (m1.3ab, m2.3ab) and the tap distance rule (LU.2), so it was not kept. Design notes, "Third
attempts at the stack and the cascode gate".
