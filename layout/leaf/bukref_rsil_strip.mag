magic
tech ihp-sg13g2
timestamp 1798201220
<< checkpaint >>
rect -1050 -1000 1100 1270
rect -1050 -1135 1050 -1000
rect -1040 -1200 1040 -1135
<< poly >>
rect -50 128 50 135
rect -50 112 -43 128
rect 43 112 50 128
rect -50 100 50 112
rect -50 -112 50 -100
rect -50 -128 -43 -112
rect 43 -128 50 -112
rect -50 -135 50 -128
<< polycont >>
rect -43 112 43 128
rect -43 -128 43 -112
<< npolyres >>
rect -50 -100 50 100
<< metal1 >>
rect -40 128 40 200
rect -48 112 -43 128
rect 43 112 48 128
rect -40 100 40 112
rect -40 -112 40 -100
rect -48 -128 -43 -112
rect 43 -128 48 -112
rect -40 -200 40 -128
<< end >>
