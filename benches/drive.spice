* supply, code drive and reference shared by the benches
* the deck sets .param band and code, and drives en_drive itself

vvcc vcc 0 {vdd}

* codes from cmos levels through 200 ohm
* the band code may step once, by band_step at band_step_time
.param band_step=0 band_step_time=1
vband0 band0_drive 0 pwl(0 {vdd*(band-2*floor(band/2))} {band_step_time} {vdd*(band-2*floor(band/2))}
+ {band_step_time+100p} {vdd*(band+band_step-2*floor((band+band_step)/2))})
vband1 band1_drive 0 pwl(0 {vdd*(floor(band/2)-2*floor(band/4))} {band_step_time} {vdd*(floor(band/2)-2*floor(band/4))}
+ {band_step_time+100p} {vdd*(floor((band+band_step)/2)-2*floor((band+band_step)/4))})
vband2 band2_drive 0 pwl(0 {vdd*floor(band/4)} {band_step_time} {vdd*floor(band/4)}
+ {band_step_time+100p} {vdd*floor((band+band_step)/4)})
rband0 band0_drive band0 200
rband1 band1_drive band1 200
rband2 band2_drive band2 200
vbias0 bias0_drive 0 {vdd*(code-2*floor(code/2))}
vbias1 bias1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
vbias2 bias2_drive 0 {vdd*floor(code/4)}
rbias0 bias0_drive bias0 200
rbias1 bias1_drive bias1 200
rbias2 bias2_drive bias2 200
ren en_drive en 200

* reference from the pmu
.param iref_scale=1
iiref 0 iref {25u*iref_scale}
riref iref 0 1meg
ciref iref 0 2p
