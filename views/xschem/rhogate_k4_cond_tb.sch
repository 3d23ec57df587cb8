v {xschem version=3.4.7 file_version=1.2
* rhogate_k4_cond_tb: the circuit part of the cond bench (benches/cond.sp) around the block's
* symbol rhogate_k4.sym: VDD from the vdd parameter, G0..G3 and GB at 0 V, a 1 mA sink from
* VVDD to ground. A source schematic, kept as written, not generated; make xschem-netlist netlists it
* into build/xschem and checks it against the cond bench. The deck brings the block's subcircuit
* and the vdd parameter, as signoff does for the benches; the code sweep of the cond bench's
* control part is not here.
}
G {}
K {}
V {}
S {}
E {}
T {rhogate_k4, cond bench: G(c) at a 1 mA DC load (benches/cond.sp, circuit part)} -640 -420 0 0 0.4 0.4 {}
T {the deck brings rhogate_k4's subcircuit and the vdd parameter} -640 -380 0 0 0.3 0.3 {}
C {devices/vsource.sym} -520 -200 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -520 -230 0 0 {name=l1 lab=vdd}
C {devices/gnd.sym} -520 -170 0 0 {name=l2 lab=0}
C {devices/vsource.sym} -600 60 0 0 {name=Vg0 value=0 savecurrent=false}
C {devices/lab_pin.sym} -600 30 0 0 {name=l3 lab=g0}
C {devices/gnd.sym} -600 90 0 0 {name=l4 lab=0}
C {devices/vsource.sym} -500 60 0 0 {name=Vg1 value=0 savecurrent=false}
C {devices/lab_pin.sym} -500 30 0 0 {name=l5 lab=g1}
C {devices/gnd.sym} -500 90 0 0 {name=l6 lab=0}
C {devices/vsource.sym} -400 60 0 0 {name=Vg2 value=0 savecurrent=false}
C {devices/lab_pin.sym} -400 30 0 0 {name=l7 lab=g2}
C {devices/gnd.sym} -400 90 0 0 {name=l8 lab=0}
C {devices/vsource.sym} -300 60 0 0 {name=Vg3 value=0 savecurrent=false}
C {devices/lab_pin.sym} -300 30 0 0 {name=l9 lab=g3}
C {devices/gnd.sym} -300 90 0 0 {name=l10 lab=0}
C {devices/vsource.sym} -200 60 0 0 {name=Vgb value=0 savecurrent=false}
C {devices/lab_pin.sym} -200 30 0 0 {name=l11 lab=gb}
C {devices/gnd.sym} -200 90 0 0 {name=l12 lab=0}
C {devices/isource.sym} 200 60 0 0 {name=Iload value="\{iload\}"}
C {devices/lab_pin.sym} 200 30 0 0 {name=l13 lab=vvdd}
C {devices/gnd.sym} 200 90 0 0 {name=l14 lab=0}
C {rhogate_k4.sym} 0 -160 0 0 {name=Xdut}
C {devices/lab_pin.sym} 0 -240 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 80 -160 0 1 {name=l16 lab=vvdd}
C {devices/gnd.sym} 0 -80 0 0 {name=l17 lab=0}
C {devices/lab_pin.sym} -80 -200 0 0 {name=l18 lab=g0}
C {devices/lab_pin.sym} -80 -180 0 0 {name=l19 lab=g1}
C {devices/lab_pin.sym} -80 -160 0 0 {name=l20 lab=g2}
C {devices/lab_pin.sym} -80 -140 0 0 {name=l21 lab=g3}
C {devices/lab_pin.sym} -80 -120 0 0 {name=l22 lab=gb}
C {devices/code_shown.sym} -640 -320 0 0 {name=LOAD only_toplevel=true value=".param iload = 1m"}
