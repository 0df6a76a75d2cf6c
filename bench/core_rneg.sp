* Negative resistance of the Pierce core alone

.param cp=2p cf=200f icore=1u irb=2.5n
.include netlist/pierce_core.spice

* Core under test
xcore XG XD IRB VDD 0 pierce_core

* Supply
vsup VDD 0 {vdd}

* Core current from a pMOS mirror of a bench sink, as the regulator's output feeds it
* L=4 like the regulator's output device, so XD sees a similar output resistance
xpref pref pref VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout XD pref VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
iref pref 0 {icore}
rref pref 0 10G

* Rb bias sink with its output resistance, IBIAS/8 as the bias block gives
irbs IRB 0 {irb}
rirbs IRB 0 10G

* Resonator terminals without the motional branch, a probe in its place
cf XG XD {cf}
cpg XG 0 {cp}
cpd XD 0 {cp}
iprobe XD XG dc 0 ac 1

.option num_threads=1

.control
save v(xg) v(xd) @m.xpout.msky130_fd_pr__pfet_01v8[id]
op
let core_ua = @m.xpout.msky130_fd_pr__pfet_01v8[id] * 1e6
let vxd = v(xd)
print core_ua vxd
ac lin 5 107.774k 107.974k
let zin = v(xg) - v(xd)
let rneg_ohm = -real(zin)
meas ac rneg_at_fs find rneg_ohm at=107.874k
let rneg_mohm = rneg_at_fs / 1e6
print rneg_mohm
.endc
.end
