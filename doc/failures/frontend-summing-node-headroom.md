# Front end: devices on the summing node out of saturation

## 1. Cause

Every device on sump and sumn must stand 50 mV above its saturation voltage at the top codes. In the cells of the corners round the transconductor's cascodes, gates at vdd, had -15 mV of that margin at tt and -52 mV at ss_hot, because a cascode with its gate at vdd keeps only its threshold less the summing node's 0.2 V drop. The 1/R-tracking current raises the drop at hot corners. Two fixes failed on the way.

1. Cascode gates on vcas, vdd less a 1/R-tracking drop on a resistor: the margins became positive, but the transconductor's units then had too little drain voltage at ss_hot with resistors at 0.8, and the units were later replaced by degenerated slices with no cascode (frontend-lf-tracking).
2. The dump devices of the switched slices, gates at vdd, ran in triode (-3 to -7 mV of margin) whenever their slice was off. With their gates on vcm they sat at the pairs' voltages with 38 to 43 mV of margin, but they closed a common-mode loop through the termination's centre tap: with no signal the summing node drifted 0.66 mV in 6 ns, and the peaking compression at tt read 6.6 % against 1.4 %.

## 2. Fix

The degenerated slices of both paths stand directly on the summing node with their sources at vsr, and the dumps keep their gates at vdd: at the top codes, where the margin is judged, they carry no current. The ctle bench prints every device's margin at pk_gain 7 and lf_gain 15 with the worst as sum_margin_mv, and the crossed bench does the same at each end of the resistor spread.
