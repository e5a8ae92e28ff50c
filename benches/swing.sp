* swing: open-loop gain of ota against its DC differential output

vdd vdd 0 {vdd}
vss vss 0 0
vref vcm 0 1.65
ib ibias 0 20u

xdut vdd vss vinp vinn voutp voutn vcmfb vbias_cm ibias ota

* ideal common-mode servo on vcmfb, as in openloop
bcm vcmfb 0 v = v(vbias_cm) + 100*((v(voutp) + v(voutn))/2 - v(vcm))

* DC feedback through large inductors. vsetp and vsetn sit in the feedback
* paths with equal values, so the amplifier drives its differential output to
* twice that value while both inputs stay at the output common mode.
lfp voutp fbn 1e9
vsetn fbn vinn dc 0
lfn voutn fbp 1e9
vsetp vinp fbp dc 0
cinp vinp acp 1e6
cinn vinn acn 1e6
vacp acp vcm dc 0 ac 0.5
vacn acn vcm dc 0 ac -0.5

cloadp voutp 0 {cload}
cloadn voutn 0 {cload}

* The AC analysis makes its own operating point, and a separate op would cost
* as much again. The reverse-biased diode keeps the DC differential output in
* its op value vd, which the AC solution does not overwrite.
bsense sense 0 v = v(voutp) - v(voutn) - 10
dsense sense 0 dsense
.model dsense d

* Each point prints its output reached and its gain for menkar swing
.control
set num_threads=1
foreach half -1.25 -1.2 -1.15 -1.1 -1.05 -1 -0.95 -0.9 -0.85 -0.8 -0.75 -0.7 -0.65 -0.6 -0.55 -0.5 -0.45 -0.4 -0.35 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1 1.05 1.1 1.15 1.2 1.25
  alter vsetp dc = $half
  alter vsetn dc = $half
  ac lin 1 1 1
  let reached = @dsense[vd] + 10
  let gdb = db(v(voutp) - v(voutn))
  echo "swing_point $&reached $&gdb"
  destroy all
end
.endc
.end
