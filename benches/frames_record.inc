* Frame records for benches/frames.tcl: one row a frame, read at the end of the SAR's 1 us.
* The including deck sets nframes, the vectors charges, ranges, ovrs and clips, and tclk, tframe and tfirst,
* and runs tran.
.save v(xchannel.xbias.rs) v(xchannel.vcmi)
.control
let sim_end = time[length(time) - 1]
let dvdd_v = v(dvdd)[length(v(dvdd)) - 1]
let cmim_v = v(cmim_param)[0]

* Power-up settled before the first CDS sample: master current (across the bias resistor) and V_CMI, against
* their values just before the second sample. The amplify phase kicks the ladder, so later values are not used.
let tcds = tfirst + 8*tclk
let tcds_end = tfirst + 107*tclk
meas tran rs_first find v(xchannel.xbias.rs) at=$&tcds
meas tran vcmi_first find v(xchannel.vcmi) at=$&tcds
meas tran rs_final find v(xchannel.xbias.rs) at=$&tcds_end
meas tran vcmi_final find v(xchannel.vcmi) at=$&tcds_end
echo "rs_first_v,rs_final_v,vcmi_first_v,vcmi_final_v" > settle.csv
echo "$&rs_first,$&rs_final,$&vcmi_first,$&vcmi_final" >> settle.csv

echo "frame,q_pc,range_expected,ovr_expected,clip_expected,out_v,vref_v,range2_v,range1_v,range0_v,ovr_v,valid_v,dvdd_v,cmim,read_s,sim_end_s" > frames.csv
let i = 0
while i < nframes
  let tread = tfirst + i*tframe + 119*tclk + 1u - 5n
  meas tran out_v find v(sar) at=$&tread
  meas tran vref_v find v(vref) at=$&tread
  meas tran range2_v find v(range2) at=$&tread
  meas tran range1_v find v(range1) at=$&tread
  meas tran range0_v find v(range0) at=$&tread
  meas tran ovr_v find v(ovr) at=$&tread
  meas tran valid_v find v(valid) at=$&tread
  let q = charges[i]
  let r = ranges[i]
  let o = ovrs[i]
  let c = clips[i]
  echo "$&i,$&q,$&r,$&o,$&c,$&out_v,$&vref_v,$&range2_v,$&range1_v,$&range0_v,$&ovr_v,$&valid_v,$&dvdd_v,$&cmim_v,$&tread,$&sim_end" >> frames.csv
  let i = i + 1
end

* Run cost, for the simulation-time table
rusage time
rusage traniter
rusage tranpoints
.endc
