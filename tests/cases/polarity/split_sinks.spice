* Test case of menkar polarity: each sink split, a third of it on vcmfb and the rest on vbias_cm
.subckt ota vdd vss vinp vinn voutp voutn vcmfb vbias_cm ibias
xpb0 pref ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 m=1
xpb0c ibias vbpc pref vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.25 m=2
xpb1 pleg ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 m=1
xpb1c vbn vbpc pleg vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.25 m=2
xnb1c vbn vbnc nleg vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=2
xnb1 nleg vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=1
xpb2 vbnc ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 m=1
xnb2 vbnc vbnc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=1
xnb3 vbpc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=1
xpb3 vbpc vbpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4.8 l=2 m=1
xsp kick ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.4 l=1 m=1
xsn kick vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=1
xsk vbpc kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1 m=1
xpr rfold ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=26.67 l=1 m=1
xprc vbias_cm vbpc rfold vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.25 m=2
xnria rfold vinp rtail vss sky130_fd_pr__nfet_g5v0d10v5 w=5.33 l=0.75 m=1
xnrib rfold vinn rtail vss sky130_fd_pr__nfet_g5v0d10v5 w=5.33 l=0.75 m=1
xnrt rtail vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.67 l=1 m=1
xnrc vbias_cm vbnc rsink vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=2
xnr rsink vbias_cm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=1
xn0 tail vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=12
xn1 foldn vinp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.75 m=6
xn2 foldp vinn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.75 m=6
xp1 foldn ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 m=15
xp2 foldp ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 m=15
xp3 voutn vbpc foldn vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.25 m=18
xp4 voutp vbpc foldp vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.25 m=18
xn3 voutn vbnc sinkn vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=18
xn4 voutp vbnc sinkp vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=18
xn5 sinkn vcmfb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=3
xn6 sinkp vcmfb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=3
xn7 sinkn vbias_cm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=6
xn8 sinkp vbias_cm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=6
.ends
