magic
tech ihp-sg13g2
magscale 1 2
rect 0 0 288 756
<< nwell >>
rect -48 350 336
this line is not Magic's
