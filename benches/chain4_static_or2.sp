chain4 sizing: four sg13g2_or2_1 from the kit's layout, B tied low
* corner.inc and kit.inc are written into the run folder; the .control block is added per run
.include corner.inc
.include kit.inc

.param edge=20p

VDD vdd 0 {vdd}
VIN in 0 PWL(0 0 1n 0 {1n+edge} {vdd} 2.5n {vdd} {2.5n+edge} 0)

* CHAIN
XS1 s1 in 0 vdd 0 sg13g2_or2_1
XS2 s2 s1 0 vdd 0 sg13g2_or2_1
XS3 s3 s2 0 vdd 0 sg13g2_or2_1
XS4 s4 s3 0 vdd 0 sg13g2_or2_1
XLOAD load s4 0 vdd 0 sg13g2_or2_1
