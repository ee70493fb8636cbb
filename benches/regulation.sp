* HOMAGC regulation after the production trim. regulation.py writes the deck around this file
* (title, the corner's models and cells, the macro, fixture.spice) and the scripts it sources.

vamp amp 0 30m

* start near the control voltage for 4 mVpp, the first level after the trim
.ic v(rssi)=1.1

.control
set num_threads=1
save v(outp) v(outn) v(rssi) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4)
+ v(xdut.sel5) v(xdut.sel6) v(xdut.sel7) v(xdut.sel8) v(xdut.sel9) v(xdut.sel10) v(xdut.sel11)
+ v(xdut.sel12) v(xdut.sel13) v(xdut.sel14) v(xdut.sel15)

* production trim: 30 mVpp at 27 C and 1.8 V, first at code 8, then with each code that it loads
* until it stops; trim.sh reads each record and writes code.cmd, which loads the next code and
* sets trim_again.
* reltol is tightened because at the default a register flop of one mismatch sample settled into
* its other state with no clock edge, a Newton solution rather than a circuit fault. The step
* control stays at its default: with trtol scaled up to 70 the steps around a clock edge grew so
* long that the bit-3 flop of another sample flipped at the edge with trim_load low, which a 1 ns
* step does not show.
option temp=27 reltol=1e-4
alter vsupply dc=1.8
tran 10n 35u
let vout = v(outp)-v(outn)
wrdata trim_wave0.txt vout
shell sh trim.sh 0
source code.cmd
if trim_again
  tran 10n 35u
  let vout = v(outp)-v(outn)
  wrdata trim_wave1.txt vout
  shell sh trim.sh 1
  source code.cmd
end
if trim_again
  tran 10n 35u
  let vout = v(outp)-v(outn)
  wrdata trim_wave2.txt vout
  shell sh trim.sh 2
  source code.cmd
end

* the corner's temperature and supply, the code loaded at 1.5 us, then 4, 30 and 224 mVpp
* option has no effect inside a sourced script, so corner.cmd only sets the variable.
source corner.cmd
option temp=$corner_temp reltol=1e-4
alter @vamp[pwl] = [ 0 4m 40u 4m 40.002u 30m 75u 30m 75.002u 224m ]
tran 10n 110u
let vout = v(outp)-v(outn)
let vc_wave = v(rssi)
wrdata levels_wave.txt vout vc_wave
meas tran sel0 find v(xdut.sel0) at=109u
meas tran sel1 find v(xdut.sel1) at=109u
meas tran sel2 find v(xdut.sel2) at=109u
meas tran sel3 find v(xdut.sel3) at=109u
meas tran sel4 find v(xdut.sel4) at=109u
meas tran sel5 find v(xdut.sel5) at=109u
meas tran sel6 find v(xdut.sel6) at=109u
meas tran sel7 find v(xdut.sel7) at=109u
meas tran sel8 find v(xdut.sel8) at=109u
meas tran sel9 find v(xdut.sel9) at=109u
meas tran sel10 find v(xdut.sel10) at=109u
meas tran sel11 find v(xdut.sel11) at=109u
meas tran sel12 find v(xdut.sel12) at=109u
meas tran sel13 find v(xdut.sel13) at=109u
meas tran sel14 find v(xdut.sel14) at=109u
meas tran sel15 find v(xdut.sel15) at=109u
.endc
