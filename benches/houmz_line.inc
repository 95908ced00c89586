* houmz_line50: the bench's 50 ohm line, one per side from the driver's pad to the termination.
* 20 LC sections of 125 pH and 50 fF: Z0 = sqrt(L/C) = 50 ohm, delay 20 x sqrt(LC) = 50 ps, and
* the ladder's own cut-off 1/(pi sqrt(LC)) = 127 GHz, far above the 14 GHz Nyquist frequency.
* A lumped line, because ngspice's lossless T element stopped gear transients at its
* breakpoints and LTRA held its far end still (doc/notes/line-model.md).
.subckt houmz_line50 a b
C0 a 0 25f
L1 a n1 125p
C1 n1 0 50f
L2 n1 n2 125p
C2 n2 0 50f
L3 n2 n3 125p
C3 n3 0 50f
L4 n3 n4 125p
C4 n4 0 50f
L5 n4 n5 125p
C5 n5 0 50f
L6 n5 n6 125p
C6 n6 0 50f
L7 n6 n7 125p
C7 n7 0 50f
L8 n7 n8 125p
C8 n8 0 50f
L9 n8 n9 125p
C9 n9 0 50f
L10 n9 n10 125p
C10 n10 0 50f
L11 n10 n11 125p
C11 n11 0 50f
L12 n11 n12 125p
C12 n12 0 50f
L13 n12 n13 125p
C13 n13 0 50f
L14 n13 n14 125p
C14 n14 0 50f
L15 n14 n15 125p
C15 n15 0 50f
L16 n15 n16 125p
C16 n16 0 50f
L17 n16 n17 125p
C17 n17 0 50f
L18 n17 n18 125p
C18 n18 0 50f
L19 n18 n19 125p
C19 n19 0 50f
L20 n19 b 125p
C20 b 0 25f
.ends houmz_line50
