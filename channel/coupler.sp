* ==============================================================================
* coupler.sp : coupled-line transmission-line coupler
* ==============================================================================
* Backward-wave coupler of two 50-ohm lines, a quarter wave long at 6 GHz,
* with coupling 0.8075 (Z0e = 153 ohm, Z0o = 16.3 ohm, equal mode velocities).
* The signal enters one line and leaves the other at the same end. Below
* 6 GHz the coupled wave is the derivative of the input, so the transmission
* rises 20 dB a decade, and it has a null at 12 GHz. Two of them in a link
* differentiate twice (Non-contact inter-module interface with two-fold
* transmission-line couplers and a low-frequency-compensating CTLE,
* section 2). The p and n halves are not coupled to each other, so the model
* serves the differential mode only. Values come from python3 -m channel.design.
*
* ports   inp inn    driven line, 50 ohm a side to 0, dc path to 0
*         outp outn  coupled line, 50 ohm a side, no dc path to 0

* ------------------------------------------------------------------------------
* Series arm of both lines
* ------------------------------------------------------------------------------
* One section is 5.21 ps. One conductor cell a line (R || L, corner 4 GHz)
* carries the skin loss, 0.15 dB at 4 GHz along the coupler. scale = 0.5
* makes the end half-arms.

.subckt coupler_arm a1 a2 b1 b2 scale=1

La    a1   am   {441.48p*scale}
Lb    b1   bm   {441.48p*scale}
Kab   La   Lb   0.8075

* skin loss
Rsa   am   a2   {0.21587*scale}
Lsa   am   a2   {8.5891p*scale}
Rsb   bm   b2   {0.21587*scale}
Lsb   bm   b2   {8.5891p*scale}

.ends coupler_arm

* ------------------------------------------------------------------------------
* Shunt leg of both lines
* ------------------------------------------------------------------------------
* Each dielectric cell (R - C to 0) is the dual of a conductor cell
* (R' = 50^2 / R, C' = L / 50^2), which keeps the loss from moving the
* impedance.

.subckt coupler_leg a b

Cga   a    0    33.994f
Cgb   b    0    33.994f
Cm    a    b    142.60f

* dielectric loss
Rda   a    da   11581
Cda   da   0    3.4356f
Rdb   b    db   11581
Cdb   db   0    3.4356f

.ends coupler_leg

* ------------------------------------------------------------------------------
* One coupler half (single-ended)
* ------------------------------------------------------------------------------

.subckt coupler_side in out

Xa0   in   a1   out  b1   coupler_arm  scale=0.5
Xl1   a1   b1             coupler_leg
Xa1   a1   a2   b1   b2   coupler_arm
Xl2   a2   b2             coupler_leg
Xa2   a2   a3   b2   b3   coupler_arm
Xl3   a3   b3             coupler_leg
Xa3   a3   a4   b3   b4   coupler_arm
Xl4   a4   b4             coupler_leg
Xa4   a4   a5   b4   b5   coupler_arm
Xl5   a5   b5             coupler_leg
Xa5   a5   a6   b5   b6   coupler_arm
Xl6   a6   b6             coupler_leg
Xa6   a6   a7   b6   b7   coupler_arm
Xl7   a7   b7             coupler_leg
Xa7   a7   a8   b7   b8   coupler_arm
Xl8   a8   b8             coupler_leg
Xa8   a8   afar b8   bfar coupler_arm  scale=0.5

* far-end terminations
* The coupled line's termination is dc-blocked, so at the receive end the
* receiver's own termination sets the line's common mode.
Rta   afar 0    50
Rtb   bfar bdc  50
Ctb   bdc  0    10n

.ends coupler_side

* ------------------------------------------------------------------------------
* Differential coupler
* ------------------------------------------------------------------------------

.subckt coupler inp inn outp outn
Xp    inp  outp coupler_side
Xn    inn  outn coupler_side
.ends coupler
