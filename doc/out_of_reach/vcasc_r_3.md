# vcasc_r, attempt 3: shorter cascode fingers

Magic's lumped gate puts about 24 ohm an um of finger width plus about 95 ohm of contact path in
each g5v0d10v5 finger contacted at both ends, so the gate wiring of a 2 mm cascode falls with its
finger width. Two widths were drawn on the strip core with the driver cascode of 8 fingers, each
judged by `signoff sim signoff/pa_core.toml ports` (resistance extracted) and the same bench with
capacitance only:

| Cascode | vcasc wiring | vcasc_r at ss_hot | stack_ron at ss_hot | Other costs |
|---|---|---|---|---|
| 192 fingers of 10.4 um (kept) | 1.57 ohm | -1.51 ohm | 6.33 ohm | |
| 384 fingers of 5.2 um | 0.70 ohm | -1.82 ohm | 6.68 ohm | core 87 % larger |
| 308 fingers of 6.5 um | 0.79 to 0.88 ohm | -1.85 ohm | 6.48 ohm | sw_gate_r 6.963 ohm against 6.945 ohm; core 52 % larger |

Both shorter fingers met the 1 ohm budget at vcasc, each against a limit derived again from its
own capacitance-only figure. Both made the cascode row longer than the switch row (266 um against
168 um at 6.5 um), so the outer cascode fingers draw their current along the sw_x sheet, which
raised the stack's wiring and, at 6.5 um, pushed sw_gate_r over its row. The whole PA paid for
it. At 6.5 um the capacitance-only core lost 0.13 dB at tt and at ss_rclow_lv_hot (13.81 and
11.22 dBm against 13.94 and 11.35 dBm) from the larger drain junction perimeter, and with
resistance extracted it gave 13.16 dBm at tt and 10.33 dBm at ss_rclow_lv_hot, against 13.29 and
10.50 dBm for the kept core (`signoff sim signoff/pa_rc.toml tx` at both corners). Its extraction
had 59,500 resistors against 48,000, and each resistance-extracted tx run took 27 minutes of one
core against about 19. Neither width was kept. Design notes, "Third attempts at the stack and the
cascode gate" and "Cascode of 6.5 um fingers, tried and not taken".
