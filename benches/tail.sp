* tail: drawn rid tail against the same tail cell with its emitter at vss, high mode, collector noise at 2f0
.include ../build/netlist/bias_dac.spice
.include drive.spice

.param code=7 band=0
.param itrim=25u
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

* a lone ballast-sized rppd, whose open-circuit noise shows that the kit's rppd is noisy in .noise;
* the extracted cell renumbers its devices, so the tail's own resistors can't be named
xrcheck rcheck 0 0 rppd w=47e-6 l=3.21e-6 b=0

.control
set num_threads=1
let worst = 1e3
let count = 0
let state = vector(3)
let srid = vector(3)
let sref = vector(3)
let fghz = vector(3)
let points = vector(2)
let nulls = vector(2)
let band_index = 0

* rppd noise
noise v(rcheck) vnoise_in lin 3 4.70g 5.06g
setplot previous
let rnoise = onoise_spectrum[1]
echo "lone rppd noise at 4.88 GHz $&rnoise V/sqrt(Hz)"
if rnoise <= 0
  echo "rppd gives no noise in .noise"
  let worst = -1e3
end
destroy all

foreach band 0 7
  alterparam code=7
  alterparam band=$band
  reset
  let state = 0*state
  let srid = 0*srid
  let sref = 0*sref
  let points = 0*points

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
  echo "currents high code 7 band $band rid tail $&irid A, reference $&iref_tail A off by $&match % with its iref at $&iset A"
  if abs(match) > 1 or irid <= 0
    echo "reference current off by more than 1 %"
    let worst = -1e3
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
  destroy all

  let k = 0
  while k < 3
    let fg = fghz[k]
    let a = srid[k]
    let b = sref[k]
    let supp = 10*log10(b/a)
    echo "point high code 7 band $band at $&fg GHz rid $&a reference $&b A2/Hz suppression $&supp dB"
    if supp < worst
      let worst = supp
    end
    if a <= 0 or b <= 0
      echo "no noise at this point"
      let worst = -1e3
    end
    let k = k + 1
  end
  if points[0] = 3 and points[1] = 3
    let count = count + 3
  end

  * rid resonance: least collector noise of the rid tail over 3 to 7 GHz, refined by a parabola
  noise v(nrid) vnoise_in lin 81 3g 7g
  setplot previous
  let spectrum = onoise_spectrum
  let least = vecmin(spectrum)
  let k = 0
  let at = -1
  while k < length(spectrum)
    if spectrum[k] = least
      let at = k
    end
    let k = k + 1
  end
  let fnull = -1
  if at > 0 and at < length(spectrum) - 1
    let lower = spectrum[at - 1]
    let upper = spectrum[at + 1]
    let step = frequency[1] - frequency[0]
    let fnull = (frequency[at] + step*0.5*(lower - upper)/(lower - 2*least + upper))/1e9
  end
  echo "null high code 7 band $band at $&fnull GHz, $&least A/sqrt(Hz)"
  let nulls[band_index] = fnull
  destroy all
  let band_index = band_index + 1
end

* six points, else the run is void
if count < 6
  let worst = -1e3
end
let high = worst
let null_band0 = nulls[0]
let null_band7 = nulls[1]
echo "high_db = $&high"
echo "high_f_null_band0_ghz = $&null_band0"
echo "high_f_null_band7_ghz = $&null_band7"
let null_mean = (null_band0 + null_band7)/2
echo "high_f_null_ghz = $&null_mean"
.endc
.end
