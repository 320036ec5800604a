* tuning: carrier against vtune in every band, high mode
.include ../spice/vco.spice
.include ../benches/drive.spice
.include ../benches/pins.spice
.include ../benches/fixtures.spice

.param band=0 code=7 vt=0.2
ven en_drive 0 {vdd}
ikick cp cn pulse(0 1m 0.2n 50p 50p 0.2n 1)

.control
set num_threads=1
let points = 56
let band_of = vector(points)*0 - 1
let vtune_of = vector(points)*0
let f_ghz = vector(points)*0
let swing_vpp = vector(points)*0
let k = 0

foreach band 0 1 2 3 4 5 6 7
  foreach vt 0.2 0.35 0.5 0.65 0.8 0.95 1.1
    alterparam band=$band
    alterparam vt=$vt
    reset

    * the varicap well diode is held at constant vj, as in the benches
    foreach n 1 2 3 4 5 6
      altermod xvco.xcore.xcvar$n:dsubw tlevc=1
    end

    save v(cp) v(cn)
    tran 5p 25n 0 5p
    let vdiff = v(cp) - v(cn)
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(cp)=v(cn) rise=1 td=15n
    meas tran t2 when v(cp)=v(cn) rise=21 td=15n
    let f = 0
    if t2 > t1
      if t1 > 0
        let f = 20/(t2 - t1)
      end
    end
    meas tran vmax max vdiff from=15n to=25n
    meas tran vmin min vdiff from=15n to=25n
    let band_of[k] = $band
    let vtune_of[k] = $vt
    let f_ghz[k] = f/1e9
    let swing_vpp[k] = vmax - vmin
    let k = k + 1
    destroy
  end
end

* vectors of the const plot have no scale, and wrdata then writes one row only
setplot new
let point = vector(points)
setscale point
let band = const.band_of
let vtune = const.vtune_of
let carrier_ghz = const.f_ghz
let vpp = const.swing_vpp
wrdata tuning.dat band vtune carrier_ghz vpp
echo "points = $&k"
.endc
.end
