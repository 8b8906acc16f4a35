gm/ID sweep of the analog MOS devices, tt, 27 C
* sizing/gmid_table.py writes gmid_models.spice into the run folder from $PDK_ROOT.
.include gmid_models.spice
.temp 27

* PROBES
.subckt probe_nfet sense gate l=1
Vdrain drain 0 0.6
Xdevice drain gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l={l} ad=2.9 as=2.9 pd=20.58 ps=20.58
Hsense sense 0 Vdrain 1
.ends

.subckt probe_nfet_lvt sense gate l=1
Vdrain drain 0 0.6
Xdevice drain gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l={l} ad=2.9 as=2.9 pd=20.58 ps=20.58
Hsense sense 0 Vdrain 1
.ends

* PMOS probes sit with the source at ground, so gate and drain are negative
.subckt probe_pfet sense gate l=1
Vdrain drain 0 -0.6
Xdevice drain gate 0 0 sky130_fd_pr__pfet_01v8 w=10 l={l} ad=2.9 as=2.9 pd=20.58 ps=20.58
Hsense sense 0 Vdrain 1
.ends

.subckt probe_pfet_lvt sense gate l=1
Vdrain drain 0 -0.6
Xdevice drain gate 0 0 sky130_fd_pr__pfet_01v8_lvt w=10 l={l} ad=2.9 as=2.9 pd=20.58 ps=20.58
Hsense sense 0 Vdrain 1
.ends

* GATE DRIVE
Vgate gate_n 0 dc 0.5 ac 1
Egate gate_p 0 gate_n 0 -1

* DEVICES
Xn_L0p5 sense_n_L0p5 gate_n probe_nfet l=0.5
Xn_L1 sense_n_L1 gate_n probe_nfet l=1
Xn_L2 sense_n_L2 gate_n probe_nfet l=2
Xn_L4 sense_n_L4 gate_n probe_nfet l=4
Xn_L8 sense_n_L8 gate_n probe_nfet l=8
Xn_L20 sense_n_L20 gate_n probe_nfet l=20

Xnl_L0p5 sense_nl_L0p5 gate_n probe_nfet_lvt l=0.5
Xnl_L1 sense_nl_L1 gate_n probe_nfet_lvt l=1
Xnl_L2 sense_nl_L2 gate_n probe_nfet_lvt l=2
Xnl_L4 sense_nl_L4 gate_n probe_nfet_lvt l=4
Xnl_L8 sense_nl_L8 gate_n probe_nfet_lvt l=8
Xnl_L20 sense_nl_L20 gate_n probe_nfet_lvt l=20

Xp_L0p5 sense_p_L0p5 gate_p probe_pfet l=0.5
Xp_L1 sense_p_L1 gate_p probe_pfet l=1
Xp_L2 sense_p_L2 gate_p probe_pfet l=2
Xp_L4 sense_p_L4 gate_p probe_pfet l=4
Xp_L8 sense_p_L8 gate_p probe_pfet l=8
Xp_L20 sense_p_L20 gate_p probe_pfet l=20

Xpl_L0p5 sense_pl_L0p5 gate_p probe_pfet_lvt l=0.5
Xpl_L1 sense_pl_L1 gate_p probe_pfet_lvt l=1
Xpl_L2 sense_pl_L2 gate_p probe_pfet_lvt l=2
Xpl_L4 sense_pl_L4 gate_p probe_pfet_lvt l=4
Xpl_L8 sense_pl_L8 gate_p probe_pfet_lvt l=8
Xpl_L20 sense_pl_L20 gate_p probe_pfet_lvt l=20

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set lengths = ( L0p5 L1 L2 L4 L8 L20 )

* NOISE
* One .noise per device and gate bias, because the output node picks the device. Each line
* of gmid_noise.txt holds the device, VGS and the input-referred noise in V/sqrt(Hz) at 1 Hz
* to 100 kHz by decades.
shell rm -f gmid_noise.txt
let bias = 0.1
while bias < 1.801
  alter Vgate dc = $&bias
  foreach device n p nl pl
    foreach length $lengths
      op
      noise v(sense_{$device}_{$length}) Vgate dec 1 1 1e5
      setplot previous
      echo "{$device}_{$length} $&bias $&inoise_spectrum" >> gmid_noise.txt
      destroy all
    end
  end
  let bias = bias + 0.025
end

* DC SWEEP
foreach length $lengths
  save @m.xn_{$length}.xdevice.msky130_fd_pr__nfet_01v8[id] @m.xn_{$length}.xdevice.msky130_fd_pr__nfet_01v8[gm] @m.xn_{$length}.xdevice.msky130_fd_pr__nfet_01v8[gds] @m.xn_{$length}.xdevice.msky130_fd_pr__nfet_01v8[vdsat] @m.xn_{$length}.xdevice.msky130_fd_pr__nfet_01v8[vth] @m.xn_{$length}.xdevice.msky130_fd_pr__nfet_01v8[cgg]
  save @m.xnl_{$length}.xdevice.msky130_fd_pr__nfet_01v8_lvt[id] @m.xnl_{$length}.xdevice.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xnl_{$length}.xdevice.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xnl_{$length}.xdevice.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xnl_{$length}.xdevice.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xnl_{$length}.xdevice.msky130_fd_pr__nfet_01v8_lvt[cgg]
  save @m.xp_{$length}.xdevice.msky130_fd_pr__pfet_01v8[id] @m.xp_{$length}.xdevice.msky130_fd_pr__pfet_01v8[gm] @m.xp_{$length}.xdevice.msky130_fd_pr__pfet_01v8[gds] @m.xp_{$length}.xdevice.msky130_fd_pr__pfet_01v8[vdsat] @m.xp_{$length}.xdevice.msky130_fd_pr__pfet_01v8[vth] @m.xp_{$length}.xdevice.msky130_fd_pr__pfet_01v8[cgg]
  save @m.xpl_{$length}.xdevice.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpl_{$length}.xdevice.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xpl_{$length}.xdevice.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xpl_{$length}.xdevice.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xpl_{$length}.xdevice.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xpl_{$length}.xdevice.msky130_fd_pr__pfet_01v8_lvt[cgg]
end
dc Vgate 0 1.8 0.01
wrdata gmid_dc.txt all

quit
.endc
.end
