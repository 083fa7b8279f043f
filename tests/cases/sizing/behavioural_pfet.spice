* pfet in weak inversion with I0 and eta referred to the body, I0 scaled by W/L
* The gate exponential turns linear above 45 so that Newton steps from 0 V stay finite.
.func ut() {8.617333262e-5*(temper+273.15)}
.func gate(x) {x < 45 ? exp(x) : exp(45)*(x-44)}
.subckt behavioural_pfet d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0 i0=2e-15 eta=1.6
Bch s d I = {i0*w/l} * gate((v(b)-v(g))/({eta}*ut()))
+ * (exp(-(v(b)-v(s))/ut()) - exp(-(v(b)-v(d))/ut()))
.ends
