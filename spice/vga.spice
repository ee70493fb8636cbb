* Variable-gain amplifier: control, interpolator, ladder core, fixed-gain stage
.subckt vga vdd vss inp inn vcm vc vpiv nb pb np outp outn

Xctrl vdd vss vc vpiv nb pb np vcp vcn vga_ctrl

Xinterp vdd vss vcp vcn nb np i0 i1 i2 i3 i4 i5 vga_interp

Xcore inp inn vcm i0 i1 i2 i3 i4 i5 sp sn vss vga_core

Xamp vdd vss sp sn outp outn nb pb np vga_amp
.ends vga
