amp_det peak detector loop phase margin

.include netlist/amp_det_peak.spice
.option num_threads=1

* supply and the two bias diodes of amp_det, 20 nA each
vdd vdd 0 {vdd}
ipb pb 0 20n
xm_pb_t pbs pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_pb_b pb pb pbs vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibias vdd nb 20n
xm_nb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input held near the peak of N, where the loop closes in use
vin in 0 0.9

* break at FB with the DC level held through the inductor
lbreak hold fb 1e6
cinject fb inject 1
vinject inject 0 dc 0 ac 1

xpeak in fb hold pb nb vdd vdd 0 amp_det_peak

.ac dec 40 10 100meg

.control
save v(hold) v(fb) v(xpeak.o)
echo "detloop: running the loop gain sweep"
run
let loop = -v(hold)/v(fb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let crossing = -1
let phase_at = -1000
meas ac crossing when loop_db=0 fall=1
meas ac phase_at find loop_deg when loop_db=0 fall=1
if crossing < 0 or phase_at < -999
  echo "detloop: the loop gain never crosses 0 dB"
  quit 1
end
let pm_deg = 180 + phase_at
let dc_gain_db = loop_db[0]
echo "detloop: unity gain at $&crossing Hz"
echo "pm_deg = $&pm_deg"
let ugf_khz = crossing/1000
echo "ugf_khz = $&ugf_khz"
.endc
.end
