* ----------------------------------------------------------------
* integ1_schematic.sp  integ1 with the blocks it instantiates
* ----------------------------------------------------------------
.include ../blocks/integ1.sp
.include ../blocks/ota1.sp
.include ../blocks/tg.sp
