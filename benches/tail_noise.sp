* tail_noise: rid tail against the same tail cell with its emitter at vss, collector noise at 2f0

.param code=7 band=0
.param itrim=25u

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

* reference: the same cell with its emitter at vss, on a dac of its own
* whose iref is trimmed until the collector currents agree
iiref_ref 0 iref_ref {itrim}
riref_ref iref_ref 0 1meg
ciref_ref iref_ref 0 2p
xdac_ref vcc 0 iref_ref en bias0 bias1 bias2 band0 band1 band2 tbias_ref bbias_ref bias_dac
xbuf_ref bcol_ref bbias_ref 0 0 npn13G2 Nx=1
vbcol_ref bcol_ref 0 {vdd-0.2}
xref col_ref 0 tbias_ref 0 tail_rid
vcol_ref hold_ref 0 {vdd-0.9}
vsense_ref hold_ref col_ref 0
hsense_ref nref 0 vsense_ref 1

* the drawn tail is simulated from its extraction, which renumbers the ballast and the filter, so
* a lone rppd of the ballast's size shows that the kit's rppd is noisy in .noise
xrcheck rcheck 0 0 rppd w=47e-6 l=3.21e-6 b=0

.control
set num_threads=1
let worst = vector(2)
let worst[0] = 1e3
let worst[1] = 1e3
let count = vector(2)
let count[0] = 0
let count[1] = 0
let state = vector(3)
let srid = vector(3)
let sref = vector(3)
let fghz = vector(3)
let points = vector(2)
let mode = 0

noise v(rcheck) vnoise_in lin 3 4.70g 5.06g
setplot previous
let rn = onoise_spectrum[1]
set rnoise = "$&rn"
destroy all
echo "lone rppd noise at 4.88 GHz $rnoise V/sqrt(Hz)"

foreach code 7 2
  foreach band 0 7
    alterparam code=$code
    alterparam band=$band
    reset
    let state = 0*state
    let srid = 0*srid
    let sref = 0*sref
    let points = 0*points
    if $code = 7
      set mode_name = high
    else
      set mode_name = low
    end

    * reference iref scaled by the current ratio, which converges in a few passes
    let state[0] = 25u
    foreach pass 1 2 3 4 5 6
      let iset = state[0]
      alterparam itrim=$&iset
      reset
      op
      let state[0] = state[0]*i(vsense)/i(vsense_ref)
      let state[1] = i(vsense)
      let state[2] = i(vsense_ref)
      destroy all
    end
    let irid = state[1]
    let iref_tail = state[2]
    let match = 100*(iref_tail/irid - 1)
    echo "currents $mode_name code $code band $band rid tail $&irid A, reference $&iref_tail A off by $&match % with its iref at $&iset A"
    if abs(match) > 1 or irid <= 0
      echo "reference current off by more than 1 %"
      let worst[mode] = -1e3
    end

    noise v(nrid) vnoise_in lin 3 4.70g 5.06g
    setplot previous
    let points[0] = length(onoise_spectrum)
    let k = 0
    while k < 3
      let srid[k] = onoise_spectrum[k]^2
      let fghz[k] = frequency[k]/1e9
      let k = k + 1
    end
    destroy all
    noise v(nref) vnoise_in lin 3 4.70g 5.06g
    setplot previous
    let points[1] = length(onoise_spectrum)
    let k = 0
    while k < 3
      let sref[k] = onoise_spectrum[k]^2
      let k = k + 1
    end

    let k = 0
    while k < 3
      let fg = fghz[k]
      let a = srid[k]
      let b = sref[k]
      let supp = 10*log10(b/a)
      echo "point $mode_name code $code band $band at $&fg GHz rid $&a reference $&b A2/Hz suppression $&supp dB"
      if supp < worst[mode]
        let worst[mode] = supp
      end
      if a <= 0 or b <= 0
        echo "no noise at this point"
        let worst[mode] = -1e3
      end
      let k = k + 1
    end
    if points[0] = 3 and points[1] = 3
      let count[mode] = count[mode] + 3
    end
    destroy all

  end
  let mode = mode + 1
end

* six points a mode and a noisy rppd, else the run is void
if $rnoise <= 0
  echo "rppd gives no noise in .noise"
  let worst[0] = -1e3
  let worst[1] = -1e3
end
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
