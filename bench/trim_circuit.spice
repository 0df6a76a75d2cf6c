* Whole macro with the sources of the model and trim benches

* Every simulation of one trim point uses this text, so that a mismatch sample draws the same
* devices in each; the decks differ only in their control sections.
.param code=16 cp=2p ibias=20n vref=80m pden=0 dvdd=0 astart=80m
.param xgdc=0 ten=1 stair=0.6m
.param amp1=0 amp2=0 amp3=0 amp4=0 amp5=0 amp6=0 slope=0 tramp=1
.include bench/harness.spice
.include bench/resonator.spice

* Motional current at the start amplitude, about omega times C1 at the gate
.param ampere_per_volt={6.78e5*(cp+1.2p)}
xres XG XD resonator cp={cp} istart={ampere_per_volt*astart}

* Probe for Rn in place of the motional branch; zero in a transient
iprobe XD XG dc 0 ac 1

* Hold of the regulator's filter node, open unless altered
rhold xdut.vng vng_hold 1e15
vhold vng_hold 0 0

* Core current from the bench, zero unless altered
icore VDD XD dc 0

* Hold of the drain, open unless altered
rxdhold XD xd_hold 1e15
vxdhold xd_hold 0 0.5

* Gate drive through the resonator's 10 kOhm, open unless altered: a sine at fs whose
* amplitude steps through amp1 to amp6, one stair each, and then rises by slope V/s from tramp
benv envelope 0 v = pwl(time, 0, {amp1}, {stair}, {amp1}, {stair+1u}, {amp2}, {2*stair}, {amp2},
+ {2*stair+1u}, {amp3}, {3*stair}, {amp3}, {3*stair+1u}, {amp4}, {4*stair}, {amp4},
+ {4*stair+1u}, {amp5}, {5*stair}, {amp5}, {5*stair+1u}, {amp6}, {6*stair}, {amp6})
bdrive xgs 0 v = {xgdc} + (v(envelope) + {slope} * max(time - {tramp}, 0)) * sin(2 * pi * 107.874k * time)
rdrive xgs XG 1e15

* Detector enable that rises at ten from a CMOS driver, open unless altered
ven en_src 0 pwl(0 0 {ten} 0 {ten+100n} {vdd})
ren en_src PD_EN 1e15
