* capmon ring block testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/capmon_ring.spice

.param vdd=1.8
.param ibias=0.475u

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 10
vring vdd vdd_ring 0
vpad vdd_pad 0 {vdd}

* stand-in bias
* 0.475 uA lies just under the extracted core's 0.49 to 0.59 uA and keeps the block clear of 50/N MHz
* at every corner, which the ripple's window needs.
* The ripple sources start at zero and are switched on by alter for the last run.
ibn vdd vbn {ibias}
irippn vdd vbn pulse(0 0 0 1n 1n 9n 20n)
xmn2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibp vbp 0 {ibias}
irippp vbp 0 pulse(0 0 0 1n 1n 9n 20n)
xmp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.66 l=4 ad=0.1914 as=0.1914 pd=1.9 ps=1.9

* ring and pad buffer
xring vdd_ring 0 vbp vbn out capmon_ring
xpad out 0 0 vdd_pad vdd_pad pad sky130_fd_sc_hd__buf_16
cpad pad 0 2p

* starve current probes
* Each probe is one starve unit on an internal gate line with its drain held still, so its
* current shows the ripple without the ring's own switching. The PMOS one sits on the
* ring's filtered rail, as its starve devices do.
xprobe_n probe_n xring.vn_ring 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vprobe_n probe_n 0 0.5
xprobe_p probe_p xring.vp_ring xring.vddr xring.vddr sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vprobe_p probe_p 0 1.25

* kick the ring off its symmetric operating point
.ic v(xring.a1)=0 v(xring.b1)={vdd}

.control
set num_threads=1
save out vdd_ring vring#branch vprobe_n#branch vprobe_p#branch
set tsettle = 1.5u
set tstop = 5u
set tstep = 0.5n

* run at nominal bias
echo "ring_block: nominal run"
tran $tstep $tstop
let ib0 = @ibn[dc]
set ib0 = "$&ib0"
let half = mean(v(vdd_ring))/2
set half = "$&half"
meas tran tfirst when v(out)=$half rise=1 td=$tsettle
meas tran tlast when v(out)=$half rise=21 td=$tsettle
let ring_f_mhz = 20/(tlast - tfirst)/1e6
meas tran iring avg i(vring) from=$&tfirst to=$&tlast
let ring_power_uw = iring*2*half*1e6
meas tran probe_mean avg i(vprobe_n) from=$tsettle to=$tstop
set probe_mean = "$&probe_mean"
echo "ring_f_mhz = $&ring_f_mhz"
echo "ring_power_uw = $&ring_power_uw"
rusage cputime

* rerun at 2 percent less and more bias
echo "ring_block: gain runs"
alter @ibn[dc] = $ib0*0.98
alter @ibp[dc] = $ib0*0.98
tran $tstep $tstop
meas tran tfirst when v(out)=$half rise=1 td=$tsettle
meas tran tlast when v(out)=$half rise=21 td=$tsettle
let f_low = 20/(tlast - tfirst)
set f_low = "$&f_low"
alter @ibn[dc] = $ib0*1.02
alter @ibp[dc] = $ib0*1.02
tran $tstep $tstop
meas tran tfirst when v(out)=$half rise=1 td=$tsettle
meas tran tlast when v(out)=$half rise=21 td=$tsettle
let f_high = 20/(tlast - tfirst)
let ring_gain = ln(f_high/$f_low)/ln(1.02/0.98)
echo "ring_gain = $&ring_gain"
rusage cputime

* rerun at 1 percent less and more supply, bias held
echo "ring_block: supply runs"
alter @ibn[dc] = $ib0
alter @ibp[dc] = $ib0
let v0 = @vsupply[dc]
set v0 = "$&v0"
alter @vsupply[dc] = $v0*0.99
tran $tstep $tstop
meas tran tfirst when v(out)=$half rise=1 td=$tsettle
meas tran tlast when v(out)=$half rise=21 td=$tsettle
let f_low = 20/(tlast - tfirst)
set f_low = "$&f_low"
alter @vsupply[dc] = $v0*1.01
tran $tstep $tstop
meas tran tfirst when v(out)=$half rise=1 td=$tsettle
meas tran tlast when v(out)=$half rise=21 td=$tsettle
let f_high = 20/(tlast - tfirst)
let ring_vdd_sens = ln(f_high/$f_low)/ln(1.01/0.99)
echo "ring_vdd_sens = $&ring_vdd_sens"
alter @vsupply[dc] = $v0
rusage cputime

* rerun with a 3 percent square wave at 50 MHz on both bias lines
echo "ring_block: ripple run"
alter @ibn[dc] = $ib0
alter @ibp[dc] = $ib0
let ripple_high = 0.03*$ib0
let ripple_low = -ripple_high
alter @irippn[pulse] = [ $&ripple_low $&ripple_high 0 1n 1n 9n 20n ]
alter @irippp[pulse] = [ $&ripple_low $&ripple_high 0 1n 1n 9n 20n ]
tran $tstep $tstop
linearize vprobe_n#branch vprobe_p#branch

* take the 50 MHz line of each probe current through a Hann window
* The window keeps the ring's own harmonics near 50 MHz (the fifth at about 47 MHz)
* out of the figure.
let first = floor($tsettle/$tstep)
let last = length(time) - 1
let t = time[first,last]
let hann = 0.5 - 0.5*cos(2*pi*(t - t[0])/(t[length(t) - 1] - t[0]))
let x = vprobe_n#branch[first,last]
let ripple_n = 2*sqrt(mean(hann*x*cos(2*pi*50e6*t))^2 + mean(hann*x*sin(2*pi*50e6*t))^2)/mean(hann)/abs(mean(x))
let x = vprobe_p#branch[first,last]
let ripple_p = 2*sqrt(mean(hann*x*cos(2*pi*50e6*t))^2 + mean(hann*x*sin(2*pi*50e6*t))^2)/mean(hann)/abs(mean(x))
let ring_ripple = max(ripple_n, ripple_p)
echo "ring_ripple_n = $&ripple_n"
echo "ring_ripple_p = $&ripple_p"
echo "ring_ripple = $&ring_ripple"
rusage cputime
.endc
.end
