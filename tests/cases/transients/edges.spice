* made up for the test: RF1's amplitude follows C1 through a time constant of rise_tau going
* up and fall_tau going down; its on-state gain is 0.9 from a 50 ohm RFC
.param rise_tau=5n fall_tau=10n
.subckt sp4t RFC RF1 RF2 RF3 RF4 C1 C2 C3 C4 C1B C2B C3B C4B NW VSS
Rin RFC VSS 50
Bcharge VSS envelope i = (v(C1)/vdd - v(envelope))*1e-12/((v(C1)/vdd > v(envelope)) ? rise_tau : fall_tau)
Cenvelope envelope VSS 1p
Brf1 RF1 VSS v = 0.9*v(RFC)*v(envelope)
Rrf2 RF2 VSS 1meg
Rrf3 RF3 VSS 1meg
Rrf4 RF4 VSS 1meg
.ends sp4t
