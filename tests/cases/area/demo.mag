magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -5000 -5000 5000 5000
<< metal2 >>
rect 0 -100 400 0
use sky130_fd_pr__nfet_g5v0d10v5_DEMO  xa devices
timestamp 0
transform 1 0 1000 0 1 -500
box -200 -300 200 300
use sky130_fd_pr__nfet_g5v0d10v5_DEMO  xb devices
timestamp 0
transform 0 1 1500 -1 0 -400
box -200 -300 200 300
<< labels >>
flabel metal2 s 0 -50 0 -50 0 FreeSans 160 0 0 0 a
<< end >>
