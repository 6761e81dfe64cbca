# vcasc_r, attempt 2: the folded core

The core was folded into two mirrored halves around a shared drain sheet, each half with a cascode
row of 96 fingers, and the two cascode gate planes joined by a column at the right end with the
vcasc label there. The real part into vcasc read -1.05 ohm at ss_hot against -1.54 ohm for the
strip core of that time (ports bench, resistance extracted), 0.5 ohm further from the limit,
because the planes were fed from one end. The fingers' own poly, which no floorplan moves, was
unchanged. Design notes, "Folded core, tried and not taken".
