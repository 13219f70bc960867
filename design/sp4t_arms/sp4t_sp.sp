* SP4T S-parameters with throw 1 selected, eight switch_stack arms
.include setup.sp

Vdd vdd 0 {vdd}

* ports: RFC, then RF1 to RF4, a few mV above VSS as in benches/sp4t_sp.sp, so that no
* device sits at exactly zero drain-source voltage
Vport1 rfc 0 dc 2m ac 1 portnum 1 z0 50
Vport2 rf1 0 dc 1m ac 1 portnum 2 z0 50
Vport3 rf2 0 dc 1m ac 1 portnum 3 z0 50
Vport4 rf3 0 dc 1m ac 1 portnum 4 z0 50
Vport5 rf4 0 dc 1m ac 1 portnum 5 z0 50

* throw 1 on
Xseries1 rfc rf1 vdd 0 nw_series1 0 series_arm
Xshunt1 rf1 0 0 0 nw_shunt1 0 shunt_arm

* throws 2 to 4 grounded
Xseries2 rfc rf2 0 0 nw_series2 0 series_arm
Xshunt2 rf2 0 vdd 0 nw_shunt2 0 shunt_arm
Xseries3 rfc rf3 0 0 nw_series3 0 series_arm
Xshunt3 rf3 0 vdd 0 nw_shunt3 0 shunt_arm
Xseries4 rfc rf4 0 0 nw_series4 0 series_arm
Xshunt4 rf4 0 vdd 0 nw_shunt4 0 shunt_arm

* deep n-well feeds, 25 kohm each (res_xhigh_po of 0.35 x 3.435 um, in setup.sp)
Xwell_series1 vdd nw_series1 0 well_feed
Xwell_shunt1 vdd nw_shunt1 0 well_feed
Xwell_series2 vdd nw_series2 0 well_feed
Xwell_shunt2 vdd nw_shunt2 0 well_feed
Xwell_series3 vdd nw_series3 0 well_feed
Xwell_shunt3 vdd nw_shunt3 0 well_feed
Xwell_series4 vdd nw_series4 0 well_feed
Xwell_shunt4 vdd nw_shunt4 0 well_feed

.csparam points={points}

.control
set num_threads=1
sp lin $&points 925e6 2170e6

* loss over the band and where it peaks
let il = -db(s_2_1)
let il_db = vecmax(il)
let index = 0
let il_mhz = 0
while index < length(il)
  if il[index] = il_db
    let il_mhz = real(frequency[index])/1e6
  end
  let index = index + 1
end

* isolation of the off throws at the top of the band
let top = length(frequency) - 1
let top_mhz = real(frequency[top])/1e6
let iso2 = -db(s_3_1[top])
let iso3 = -db(s_4_1[top])
let iso4 = -db(s_5_1[top])
let iso_db = iso2
if iso3 < iso_db
  let iso_db = iso3
end
if iso4 < iso_db
  let iso_db = iso4
end
let s11_db = vecmax(db(s_1_1))

echo "il_db = $&il_db"
echo "il_mhz = $&il_mhz"
echo "iso_db = $&iso_db"
echo "iso_mhz = $&top_mhz"
echo "s11_db = $&s11_db"

* the honest view's junctions at the operating point, for a forward bias
if honest = 1
  op
  show d : vd
end
.endc
.end
