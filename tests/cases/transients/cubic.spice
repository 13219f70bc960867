* made up for the test: a switch whose RF1 is gain x (v - beta v^3) of a 50 ohm RFC, so that its
* fundamental falls 1 dB where (3/4) beta a^2 = 1 - 10^(-1/20) for an amplitude a at RFC, and
* its two-tone intercept lies where a^2 = 4 / (3 beta)
.param gain=0.9 beta=0.03642
.subckt sp4t RFC RF1 RF2 RF3 RF4 C1 C2 C3 C4 C1B C2B C3B C4B NW VSS
Rin RFC VSS 50
Brf1 RF1 VSS v = gain*(v(RFC) - beta*v(RFC)*v(RFC)*v(RFC))
Rrf2 RF2 VSS 1meg
Rrf3 RF3 VSS 1meg
Rrf4 RF4 VSS 1meg
Xseries1 VSS fake_arm
Xseries2 VSS fake_arm
Xshunt1 VSS fake_arm
.ends sp4t
