magic
tech ihp-sg13g2
timestamp 1798204097
<< checkpaint >>
rect -1200 -1200 1200 1200
<< hvpsubdiff >>
rect -200 178 200 200
rect -200 -178 -178 178
rect -142 120 142 142
rect -142 -120 -120 120
rect 120 -120 142 120
rect -142 -142 142 -120
rect 178 -178 200 178
rect -200 -200 200 -178
<< hvpsubdiffcont >>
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
