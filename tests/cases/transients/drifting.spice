* made up for the test: a linear switch whose gain drifts down with a 70 ns time constant,
* seven times its bias poles of 10 ns
.subckt sp4t RFC RF1 RF2 RF3 RF4 C1 C2 C3 C4 C1B C2B C3B C4B NW VSS
Rin RFC VSS 50
Brf1 RF1 VSS v = 0.9*v(RFC)*(1 + 0.3*exp(-time/70e-9))
Rrf2 RF2 VSS 1meg
Rrf3 RF3 VSS 1meg
Rrf4 RF4 VSS 1meg
Xseries1 VSS fake_arm
Xseries2 VSS fake_arm
Xshunt1 VSS fake_arm
.ends sp4t
