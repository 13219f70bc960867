* made up for the test: a linear switch whose output cannot be solved after 30 ns, so that
* the transient stops short
.subckt sp4t RFC RF1 RF2 RF3 RF4 C1 C2 C3 C4 C1B C2B C3B C4B NW VSS
Rin RFC VSS 50
Brf1 RF1 VSS v = 0.9*v(RFC) + (time > 30e-9 ? sqrt(-1 - time) : 0)
Rrf2 RF2 VSS 1meg
Rrf3 RF3 VSS 1meg
Rrf4 RF4 VSS 1meg
Xseries1 VSS fake_arm
Xseries2 VSS fake_arm
Xshunt1 VSS fake_arm
.ends sp4t
