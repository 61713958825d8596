magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798201076
<< psubdiffcont >>
rect -480 -612 616 -540
<< metal1 >>
rect 160 340 360 380
rect 160 300 190 340
rect 330 300 360 340
rect 160 -252 360 300
rect -670 -540 670 -526
rect -670 -556 -480 -540
rect -670 -596 -600 -556
rect -560 -596 -480 -556
rect -670 -612 -480 -596
rect 616 -612 670 -540
rect -670 -626 670 -612
<< via1 >>
rect 190 300 330 340
rect -600 -596 -560 -556
<< metal2 >>
rect 170 340 580 540
rect 170 300 190 340
rect 330 300 580 340
rect 170 280 580 300
rect -670 -157 670 154
rect -620 -556 -500 -157
rect -620 -596 -600 -556
rect -560 -596 -500 -556
rect -620 -610 -500 -596
use npn13G2  npn13G2_0
timestamp 1592079479
transform 1 0 0 0 1 0
box -656 -652 656 742
<< end >>
