* tail: collector noise of the rid tail at 2f0 and at the offset, collector held at the core's common emitter

ven en_drive 0 {vdd}
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k

xdac vcc 0 iref en bias0 bias1 bias2 band0 band1 band2 tbias bbias bias_dac
xbuf bcol bbias 0 0 npn13G2 Nx=1
vbcol bcol 0 {vdd-0.2}

xtail col emit tbias 0 tail_rid
xrid emit 0 ind_rid
vcol hold 0 {vcol}
vsense hold col 0
* .noise takes a voltage output, so the collector current is read as 1 V per A
hsense nrid 0 vsense 1

.control
set num_threads=1
op
let itail = i(vsense)
echo "result itail = $&itail"
destroy all
noise v(nrid) vnoise_in lin 1 @F2@ @F2@
let density = onoise_spectrum^2
echo "result tail = $&density"
destroy all

* bias path and tail at the offset, which move the carrier through pushing
noise v(nrid) vnoise_in lin 1 @OFFSET@ @OFFSET@
let density = onoise_spectrum^2
echo "result offset = $&density"
.endc
.end
