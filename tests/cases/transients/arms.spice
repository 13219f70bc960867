* made up for the test: floating nodes where the benches probe them, each 25 kohm to VSS with
* 0.4 pF, a bias pole of 10 ns
.subckt fake_arm vss
Rg1 g1 vss 25k
Cg1 g1 vss 0.4p
Rb1 b1 vss 25k
Cb1 b1 vss 0.4p
Rb2 b2 vss 25k
Cb2 b2 vss 0.4p
Rn1 n1 vss 25k
Cn1 n1 vss 0.4p
Rn2 n2 vss 25k
Cn2 n2 vss 0.4p
.ends fake_arm
