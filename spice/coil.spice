* Divnotch lumped coil

* Series branch: l_dc in series with the DC resistance and a skin-effect
* section (r_skin parallel with l_skin) whose corner sits at 30 GHz, so the
* branch reaches exactly the inductance l and a Q of q at 30 GHz.
* The winding is drawn in the top metals outside the core; its DC resistance
* is 2 ohm per nH and each end sees c_end of oxide capacitance to ground.
.subckt coil a b gnd l=200p q=12 f_q=30g r_per_h=2e9 c_fixed=2f c_per_h=15e-6
.param omega = {2*3.141592653589793*f_q}
.param r_dc = {r_per_h*l}
.param r_skin = {2*(omega*l/q - r_dc)}
.param l_skin = {r_skin/omega}
.param l_dc = {l - r_skin/(2*omega)}
.param c_end = {c_fixed + c_per_h*l}
l_main a n1 {l_dc}
r_dc n1 n2 {r_dc}
r_skin n2 b {r_skin}
l_skin n2 b {l_skin}
c_a a gnd {c_end}
c_b b gnd {c_end}
.ends coil
