magic
tech ihp-sg13g2
timestamp 0
<< nwell >>
rect -52 294 100 724
<< metal1 >>
rect 0 650 48 694
rect 0 -22 4