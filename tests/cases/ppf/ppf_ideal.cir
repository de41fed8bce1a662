ppf_ideal: the two-stage poly-phase filter with ideal R and C
* ------------------------------------------------------------------------------
* ppf_ideal.cir
* Ideal-element twin of the ppf cell, measured by the ppf bench's own lines
* ------------------------------------------------------------------------------

* scale multiplies every R and every C, so the RC product moves by scale squared. data
* stands for the modulator's input, which the twin does not hold.
.param scale=1 r=205.6k c1=1.898p c2=1.267p rl=2989 data=1
Vp tone_p 0 dc 0 ac 0.5
Vn tone_n 0 dc 0 ac -0.5

* ---- Stage 1: R from input k, C from input k-1 ---------------------------------
R10 tone_p mid0 {r * scale}
R11 tone_p mid1 {r * scale}
R12 tone_n mid2 {r * scale}
R13 tone_n mid3 {r * scale}
C10 tone_n mid0 {c1 * scale}
C11 tone_p mid1 {c1 * scale}
C12 tone_p mid2 {c1 * scale}
C13 tone_n mid3 {c1 * scale}

* ---- Stage 2 -------------------------------------------------------------------
R20 mid0 ppf_ip {r * scale}
R21 mid1 ppf_qn {r * scale}
R22 mid2 ppf_in {r * scale}
R23 mid3 ppf_qp {r * scale}
C20 mid3 ppf_ip {c2 * scale}
C21 mid0 ppf_qn {c2 * scale}
C22 mid1 ppf_in {c2 * scale}
C23 mid2 ppf_qp {c2 * scale}

* ---- Mixer load ----------------------------------------------------------------
Rl0 ppf_ip 0 {rl}
Rl1 ppf_qn 0 {rl}
Rl2 ppf_in 0 {rl}
Rl3 ppf_qp 0 {rl}
