* matched_pair_big input offset: the gate voltage of G1 over G2 that balances the drain currents

* 100 uA tail, drains held together at two thirds of the supply, G2 at mid-supply. The
* balancing source closes the loop at 1e7 V/A, so the drains differ by under a nA.
Vdrains drains 0 {vdd*2/3}
Vdrain1 drains d1 0
Vdrain2 drains d2 0
Vcommon g2 0 {vdd/2}
Bbalance g1 g2 V = -1e7 * (i(Vdrain1) - i(Vdrain2))
Itail s 0 100u
Vbody b 0 0
Xpair d1 d2 g1 g2 s b matched_pair_big

.control
op
let vos = 1000 * (v(g1) - v(g2))
echo "vos_mv = $&vos"
.endc
.end
