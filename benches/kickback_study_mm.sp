Mismatch draw of a multi-finger instance in the kit's models
* ----------------------------------------------------------------------------
* kickback_study_mm.sp
* Mismatch of one finger against m fingers
* ----------------------------------------------------------------------------
*
* Three nfet_01v8_lvt diodes at the same current density: one finger of
* 2 um x 0.8 um, four such fingers as m = 4, and one finger of 8 um x 0.8 um.
* One run is one mismatch sample, so the spread of each VGS over seeds of
* the _mm section shows whether m reduces the drawn mismatch. Each run
* echoes "vgs ONE_V FOUR_V WIDE_V".

vdd      vdd    0      dc {vdd}

i1       0      g1     dc 1u
x1       g1     g1     0      0     sky130_fd_pr__nfet_01v8_lvt W=2  L=0.8  m=1
i4       0      g4     dc 4u
x4       g4     g4     0      0     sky130_fd_pr__nfet_01v8_lvt W=2  L=0.8  m=4
i8       0      g8     dc 4u
x8       g8     g8     0      0     sky130_fd_pr__nfet_01v8_lvt W=8  L=0.8  m=1

.control
set num_threads=1
op
let one  = v(g1)
let four = v(g4)
let wide = v(g8)
echo vgs $&one $&four $&wide
.endc

.end
