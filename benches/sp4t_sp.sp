* SP4T S-parameters, one state per throw, 925 to 2170 MHz, with an .ac voltage-ratio cross-check

* ports: RFC, then RF1 to RF4. RFC sits 2 mV and each throw 1 mV above VSS, so that every
* device has a drain-source voltage of definite sign. At exactly zero the kit's nfet takes
* its source from the sign of a rounding residue near 1e-21 V, and its drain capacitance
* differs by up to 12% between the two, which moved the figures of the extracted switch by
* up to 0.05 dB whenever a resistor changed by a part in 10^4.
Vport1 rfc 0 dc 2m ac 1 portnum 1 z0 50
Vport2 rf1 0 dc 1m ac 0 portnum 2 z0 50
Vport3 rf2 0 dc 1m ac 0 portnum 3 z0 50
Vport4 rf3 0 dc 1m ac 0 portnum 4 z0 50
Vport5 rf4 0 dc 1m ac 0 portnum 5 z0 50

* series controls C1 to C4 and shunt controls C1B to C4B, set for each state below
Vc1 c1 0 {vdd}
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc1b c1b 0 0
Vc2b c2b 0 {vdd}
Vc3b c3b 0 {vdd}
Vc4b c4b 0 {vdd}
Vnw nw 0 {vdd}

Xdut rfc rf1 rf2 rf3 rf4 c1 c2 c3 c4 c1b c2b c3b c4b nw 0 sp4t

.param points=14
.csparam points={points}
.csparam vdd={vdd}

.control
set num_threads=1

* worst of each figure over the states, kept in the const plot
setplot const
let il_db = -1e9
let iso_db = 1e9
let s11_db = -1e9
let xcheck_gap_db = 0

foreach throw 1 2 3 4
  * throw on: its series arm on and its shunt arm off, every other throw grounded
  foreach arm 1 2 3 4
    alter @vc{$arm}[dc] = 0
    alter @vc{$arm}b[dc] = const.vdd
  end
  alter @vc{$throw}[dc] = const.vdd
  alter @vc{$throw}b[dc] = 0
  let port = $throw + 1
  set port = "$&port"

  sp lin $&const.points 925e6 2170e6
  set sp_plot = $curplot
  let top = length(frequency) - 1
  let il = -db(s_{$port}_1)
  let s11 = db(s_1_1)
  let iso = 1e9
  foreach other 2 3 4 5
    if $other <> $port
      let off = -db(s_{$other}_1[top])
      if off < iso
        let iso = off
      end
    end
  end
  * the one off throw that the .ac run holds: the next throw up, or RF1 for RF4
  let check = $port + 1
  if check > 5
    let check = 2
  end
  set check = "$&check"
  let check_throw = check - 1
  set check_throw = "$&check_throw"
  let iso_check = -db(s_{$check}_1)

  * the same state as a voltage ratio: RFC driven through its 50 ohm, every port ending in 50
  ac lin $&const.points 925e6 2170e6
  let il_ac = -db(2 * v(rf{$throw}))
  let iso_ac = -db(2 * v(rf{$check_throw}))
  let zin = v(rfc) / (-i(vport1))
  let s11_ac = db((zin - 50) / (zin + 50))

  let gap_il = vecmax(abs(il_ac - {$sp_plot}.il))
  let gap_s11 = vecmax(abs(s11_ac - {$sp_plot}.s11))
  let gap_iso = vecmax(abs(iso_ac - {$sp_plot}.iso_check))

  setplot const
  let il_db = max(il_db, vecmax({$sp_plot}.il))
  let iso_db = min(iso_db, {$sp_plot}.iso)
  let s11_db = max(s11_db, vecmax({$sp_plot}.s11))
  let xcheck_gap_db = max(xcheck_gap_db, max(ac{$throw}.gap_il, max(ac{$throw}.gap_s11, ac{$throw}.gap_iso)))
end

echo "il_db = $&il_db"
echo "iso_db = $&iso_db"
echo "s11_db = $&s11_db"
echo "xcheck_gap_db = $&xcheck_gap_db"
.endc
.end
