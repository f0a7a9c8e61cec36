* ==============================================================================
* stripline.sp : 10-inch 100-ohm differential FR4 stripline
* ==============================================================================
* Each side is a 50-ohm line: a short RLGC ladder carries the loss and a
* lossless line the delay (1.69 ns in all, er = 4.0). The sides are not
* coupled to each other, so the model serves the differential mode only.
* Values come from python3 -m channel.design.
*
* ports   inp inn    one end, 50 ohm a side to 0
*         outp outn  other end, 50 ohm a side to 0

* ------------------------------------------------------------------------------
* Series arm
* ------------------------------------------------------------------------------
* The conductor cells (R || L) are fitted to a loss of 3.88 dB sqrt(f / 4 GHz)
* + 4.85 dB f / 4 GHz along the whole line, with the delay taken out. Ten T
* sections of 2 ps base delay share it. scale = 0.5 makes the end half-arms.

.subckt stripline_arm in out scale=1

Lb    in   c0   {100p*scale}

* conductor cells
Rc1   c0   c1   {0.86498*scale}
Lc1   c0   c1   {1.3767n*scale}
Rc2   c1   c2   {0.53652*scale}
Lc2   c1   c2   {142.32p*scale}
Rc3   c2   c3   {5.0402*scale}
Lc3   c2   c3   {222.83p*scale}
Rc4   c3   out  {28.823*scale}
Lc4   c3   out  {212.37p*scale}

.ends stripline_arm

* ------------------------------------------------------------------------------
* Shunt leg
* ------------------------------------------------------------------------------
* Each dielectric cell (R - C to 0) is the dual of a conductor cell
* (R' = 50^2 / R, C' = L / 50^2). The ladder then stays at 50 ohm at every
* frequency, and the loss splits equally between series and shunt branches.

.subckt stripline_leg node

Cb    node 0    40f

* dielectric cells
Rd1   node d1   2890.2
Cd1   d1   0    550.66f
Rd2   node d2   4659.6
Cd2   d2   0    56.927f
Rd3   node d3   496.01
Cd3   d3   0    89.130f
Rd4   node d4   86.737
Cd4   d4   0    84.949f

.ends stripline_leg

* ------------------------------------------------------------------------------
* One side (single-ended)
* ------------------------------------------------------------------------------
* rel = 10 keeps the lossless line from cutting the time step at every
* breakpoint of its delayed waveform.

.subckt stripline_side in out

Xa0   in   n1   stripline_arm  scale=0.5
Xl1   n1        stripline_leg
Xa1   n1   n2   stripline_arm
Xl2   n2        stripline_leg
Xa2   n2   n3   stripline_arm
Xl3   n3        stripline_leg
Xa3   n3   n4   stripline_arm
Xl4   n4        stripline_leg
Xa4   n4   n5   stripline_arm
Xl5   n5        stripline_leg
Xa5   n5   n6   stripline_arm
Xl6   n6        stripline_leg
Xa6   n6   n7   stripline_arm
Xl7   n7        stripline_leg
Xa7   n7   n8   stripline_arm
Xl8   n8        stripline_leg
Xa8   n8   n9   stripline_arm
Xl9   n9        stripline_leg
Xa9   n9   n10  stripline_arm
Xl10  n10       stripline_leg
Xa10  n10  nend stripline_arm  scale=0.5

* delay
T1    nend 0    out  0    z0=50 td=1.67n rel=10

.ends stripline_side

* ------------------------------------------------------------------------------
* Differential line
* ------------------------------------------------------------------------------

.subckt stripline inp inn outp outn
Xp    inp  outp stripline_side
Xn    inn  outn stripline_side
.ends stripline
