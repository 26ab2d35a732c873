* clamp_study: pa_cgdiv's clamp threshold alone, stepped over its level element (MT's width)
*
* The clamp holds the string's top r where its replica stack carries the reference current: MS (at
* 1.5 times M4's peak current per square, 24u/1.35u) with its source on MT (triode, gate on vdd,
* 1.35 um), its drain on the pmos diode MPS from vdd, 600 uA through the stack at balance (the 600 uA
* reference copy at g against MPO's 1:1 copy of MPS's current). Here a servo sets MS's gate r so that MPS carries what a second diode
* MPR carries from an ideal 600 uA. The line sits at r x RBP/(RBP + RTP) = 0.981 r when clamped, and at
* the string's value (about 0.965 vdd) when the threshold is above that: the clamp is idle.
* Left out: the comparator's own offset from its finite gain at g (1-3 mV), the bench's mismatch;
* cgdiv_check gives the cell's figures.
* Steps: MT's width wt (um). Prints, for each step, with the width as suffix (w<wt>):
*   vth_*    the threshold referred to the line, V (the servo stops at 3 V where the stack cannot carry
*            600 uA below it: MT saturated, at ss_hot)
*   vcg_*    the line: the lower of vth and 0.965 vdd, V
*   vs_*     MT's drain (the offset, M3's knee in the replica), V
*   vp_*     MS's drain, V
* Run: signoff sim study/study.toml clamp_study --corner C --out build/...
.param wt=26

Vdd vdd 0 {vdd}
XMPS p p vdd vdd sg13_hv_pmos w=120u l=1u ng=12 m=1
XMS p r s 0 sg13_hv_nmos w=24u l=1.35u ng=4 m=1
XMT s vdd 0 0 sg13_hv_nmos w={wt*1u} l=1.35u ng=2 m=1
* the reference diode at 600 uA, and the servo on MS's gate
XMPR pr pr vdd vdd sg13_hv_pmos w=120u l=1u ng=12 m=1
Iref pr 0 600u
Bsv r 0 V={min(3, max(0, 1000*(v(p) - v(pr))))}

.control
set num_threads=1
foreach w 18 22 26 30 36
  alterparam wt=$w
  reset
  op
  let vth_w$w = 0.981*v(r)
  let vcg_w$w = min(vth_w$w, 0.965*v(vdd))
  let vs_w$w = v(s)
  let vp_w$w = v(p)
  print vth_w$w vcg_w$w vs_w$w vp_w$w
end
.endc
.end
