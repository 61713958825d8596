magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798204097
<< checkpaint >>
rect -2030 2308 2030 2330
rect -2237 -2000 2474 2308
rect -2237 -2154 2237 -2000
rect -2099 -2230 2099 -2154
<< nwell >>
rect -237 -154 237 154
<< hvpmos >>
rect -45 -30 45 30
<< hvpdiff >>
rect -113 16 -45 30
rect -113 -16 -99 16
rect -67 -16 -45 16
rect -113 -30 -45 -16
rect 45 16 113 30
rect 45 -16 67 16
rect 99 -16 113 16
rect 45 -30 113 -16
<< hvpdiffc >>
rect -99 -16 -67 16
rect 67 -16 99 16
<< poly >>
rect -45 90 45 104
rect -45 58 -31 90
rect 31 58 45 90
rect -45 30 45 58
rect -45 -66 45 -30
<< polycont >>
rect -31 58 31 90
<< metal1 >>
rect -30 90 30 330
rect -41 58 -31 90
rect 31 58 41 90
rect -109 -16 -99 16
rect -67 -16 -39 16
rect -99 -230 -39 -16
rect 39 -16 67 16
rect 99 -16 109 16
rect 39 -230 99 -16
<< end >>
