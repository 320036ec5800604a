* tail_noise: rid tail against an undegenerated tail at equal current, collector noise at 2f0

.param code=7 band=0
.param iplain=100u

.include drive.spice
ven en_drive 0 {vdd}

* .noise needs an input source; only the output noise is used
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k

xdac vcc 0 iref en bias0 bias1 bias2 band0 band1 band2 tbias bbias bias_dac
* buffer tail unit on bbias
xbuf bcol bbias 0 0 npn13G2 Nx=1
vbcol bcol 0 {vdd-0.2}

* rid tail, collector held at the core's common emitter
xtail col emit tbias 0 tail_rid
xrid emit 0 ind_rid
vcol hold 0 {vdd-0.9}
vsense hold col 0
* .noise takes a voltage output, so the collector current is read as 1 V per A
hsense nrid 0 vsense 1

* undegenerated tail on its own replica, equal filter and decoupling
.subckt tail_plain c b vss
xq1 c bf vss vss npn13G2 Nx=4
xq2 c bf vss vss npn13G2 Nx=4
xq3 c bf vss vss npn13G2 Nx=4
xf b bf vss rppd w=2e-6 l=0.9e-6 m=1 b=0
xd bf vss cap_cmim w=57.7e-6 l=57.7e-6 m=1
.ends tail_plain

iplain vcc pbias {iplain}
xrep pbias prep 0 0 npn13G2 Nx=1
xrepb pbias prep 0 rppd w=1e-6 l=6.69e-6 m=1 b=0
xplain pcol pbias 0 tail_plain
vpcol phold 0 {vdd-0.9}
vpsense phold pcol 0
hpsense nplain 0 vpsense 1

.control
set num_threads=1
let worst = vector(2)
let worst[0] = 1e3
let worst[1] = 1e3
let count = vector(2)
let count[0] = 0
let count[1] = 0
let state = vector(4)
let srid = vector(3)
let spl = vector(3)
let fghz = vector(3)
let mode = 0

foreach code 7 2
  foreach band 0 7
    alterparam code=$code
    alterparam band=$band
    alterparam iplain=100u
    reset
    let state = 0*state
    let srid = 0*srid
    let spl = 0*spl
    if $code = 7
      set mode_name = high
    else
      set mode_name = low
    end

    * plain tail set to the rid tail current
    op
    let state[0] = i(vsense)/12
    destroy all
    foreach pass 1 2 3
      let iset = state[0]
      alterparam iplain=$&iset
      reset
      op
      let state[0] = state[0]*i(vsense)/i(vpsense)
      let state[1] = i(vsense)
      let state[2] = i(vpsense)
      let state[3] = -i(vvcc) - iset
      destroy all
    end
    let irid = state[1]
    let ipl = state[2]
    let idac = state[3]
    let match = 100*(ipl/irid - 1)
    let target = 0.3m*(1 + $code)*(1 + $band/16)
    let error = 100*(irid/target - 1)
    echo "currents $mode_name code $code band $band rid tail $&irid A, $&error % from target, plain tail $&ipl A off by $&match % dac supply $&idac A"
    if abs(match) > 2 or irid <= 0
      echo "plain tail current off by more than 2 %"
      let worst[mode] = -1e3
    end

    noise v(nrid) vnoise_in lin 3 4.70g 5.06g
    setplot previous
    let k = 0
    while k < 3
      let srid[k] = onoise_spectrum[k]^2
      let fghz[k] = frequency[k]/1e9
      let k = k + 1
    end
    noise v(nplain) vnoise_in lin 3 4.70g 5.06g
    setplot previous
    let k = 0
    while k < 3
      let spl[k] = onoise_spectrum[k]^2
      let k = k + 1
    end

    let k = 0
    while k < 3
      let fg = fghz[k]
      let a = srid[k]
      let b = spl[k]
      let supp = 10*log10(b/a)
      echo "point $mode_name code $code band $band at $&fg GHz rid $&a plain $&b A2/Hz suppression $&supp dB"
      if supp < worst[mode]
        let worst[mode] = supp
      end
      if a <= 0 or b <= 0
        echo "no noise at this point"
        let worst[mode] = -1e3
      end
      let count[mode] = count[mode] + 1
      let k = k + 1
    end
    destroy all

    * element contributions at mid band, A/sqrt(Hz) at the collector
    if $band = 0
      echo "elements of the rid tail, code $code band $band at 4.88 GHz"
      noise v(nrid) vnoise_in lin 1 4.88g 4.88g 1
      print all
      destroy all
      echo "elements of the plain tail, code $code band $band at 4.88 GHz"
      noise v(nplain) vnoise_in lin 1 4.88g 4.88g 1
      print all
      * the plain tail's filter is the kit's rppd, whose noise must show
      let rnoise = onoise_n.xplain.xf.nr1
      if rnoise <= 0
        echo "rppd gives no noise in .noise"
        let worst[mode] = -1e3
      end
      destroy all
    end
  end
  let mode = mode + 1
end

* six points a mode, else the run is void
if count[0] < 6
  let worst[0] = -1e3
end
if count[1] < 6
  let worst[1] = -1e3
end
let high = worst[0]
let low = worst[1]
echo "high_db = $&high"
echo "low_db = $&low"
.endc
.end
