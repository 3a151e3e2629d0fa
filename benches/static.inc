* Static drive chain: both level shifters, the driver, the core, the pad
* diodes and the junction devices, fed from DC supplies and a static code.

.include ../cells/joitap.spice

* SUPPLIES
vvcore vcore 0 {vdd}
vvddio vddio 0 {vddio}

* STATIC CODE
* k0 high closes throw A, k1 high closes throw B, both high is continuity.
* The deck sets code0 and code1, or alters vk0 and vk1 in .control.
vk0 k0_src 0 {code0*vdd}
rk0 k0_src k0 100
vk1 k1_src 0 {code1*vdd}
rk1 k1_src k1 100

* DEVICE UNDER TEST
xpath k0 k1 vddio vcore 0 pad in_a in_b joitap_analog
