* the chip's vdd pad cell from the kit's i/o library, a part of the hbm bench only.
* its iovdd feeds nothing but a guard ring, so it is tied to vdd

* the cell's rc-trigger resistors take their bulk from the global substrate node sub!,
* which would otherwise float and leave the matrix singular
.global sub!

.subckt hbm_vdd_pad vdd gnd
xpad gnd vdd gnd vdd sg13g2_IOPadVdd
vsubstrate sub! gnd 0
.ends hbm_vdd_pad
