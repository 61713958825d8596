magic
tech ihp-sg13g2
timestamp 1798201220
<< checkpaint >>
rect -1050 -1000 1100 1286
rect -1050 -1143 1050 -1000
rect -1040 -1200 1040 -1143
<< poly >>
rect -50 136 50 143
rect -50 120 -43 136
rect 43 120 50 136
rect -50 100 50 120
rect -50 -120 50 -100
rect -50 -136 -43 -120
rect 43 -136 50 -120
rect -50 -143 50 -136
<< polycont >>
rect -43 120 43 136
rect -43 -136 43 -120
<< ppolyres >>
rect -50 -100 50 100
<< metal1 >>
rect -40 136 40 200
rect -48 120 -43 136
rect 43 120 48 136
rect -40 100 40 120
rect -40 -120 40 -100
rect -48 -136 -43 -120
rect 43 -136 48 -120
rect -40 -200 40 -136
<< end >>
