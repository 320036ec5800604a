* tail_sweep: collector noise of the rid tail and of the undegenerated reference, 4.5 to 5.3 GHz

.param code=7 band=0
.param itrim=25u

.include ../benches/drive.spice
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
hsense nrid 0 vsense 1

* reference: the same cell with its emitter at vss, trimmed to equal current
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

.control
set num_threads=1
let state = vector(3)

* band 0, where the tail_noise bench finds the least suppression
foreach code 7 2
  if $code = 7
    set mode = high
  else
    set mode = low
  end
  alterparam code=$code
  reset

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
  let irid_ma = state[1]*1e3
  let match_pct = 100*(state[2]/state[1] - 1)
  echo "tail_ma_$mode = $&irid_ma"
  echo "match_pct_$mode = $&match_pct"

  * collector current noise in A/sqrt(Hz), frequency in the first column
  noise v(nrid) vnoise_in lin 81 4.5g 5.3g
  setplot previous
  wrdata tail_rid_{$mode}.dat onoise_spectrum
  destroy all
  noise v(nref) vnoise_in lin 81 4.5g 5.3g
  setplot previous
  wrdata tail_ref_{$mode}.dat onoise_spectrum
  destroy all
end
.endc
.end
