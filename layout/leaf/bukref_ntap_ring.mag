magic
tech ihp-sg13g2
timestamp 1798204097
<< checkpaint >>
rect -1270 -1270 1270 1270
<< nwell >>
rect -270 50 270 270
rect -270 -50 -50 50
rect 50 -50 270 50
rect -270 -270 270 -50
<< hvnsubdiff >>
rect -200 178 200 200
rect -200 -178 -178 178
rect -142 120 142 142
rect -142 -120 -120 120
rect 120 -120 142 120
rect -142 -142 142 -120
rect 178 -178 200 178
rect -200 -200 200 -178
<< hvnsubdiffcont >>
rect -178 142 178 178
rect -178 -142 -142 142
rect 142 -142 178 142
rect -178 -178 178 -142
<< metal1 >>
rect -200 178 200 200
rect -200 -178 -178 178
rect -142 120 142 142
rect -142 -120 -120 120
rect 120 -120 142 120
rect -142 -142 142 -120
rect 178 -178 200 178
rect -200 -200 200 -178
<< end >>
