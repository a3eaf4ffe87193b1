* CPSFF written by hand from CIRCUITS.md section 1 (a test input for the template and placement model;
* the library's schematic is schematics/cpsff.cdl)
.subckt cpsff D CLK Q QB VPWR VGND
XM1 X VGND VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.5 $ weak always-on load on X
XM2 Q X VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15 $ pulls Q up when X falls
XM7 X D n1 VGND sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 $ set path data device
XM3 n1 QB Z VGND sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 $ set path conditional device (off once Q is high)
XM4 Q DB n2 VGND sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 $ reset path data device (D low)
XM8 n2 Q Z VGND sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 $ reset path conditional device (Q high)
XM5 Z CLK n3 VGND sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 $ shared clocked pair, upper
XM6 n3 CLKDB VGND VGND sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 $ shared clocked pair, lower
XMIDN DB D VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $ local D-bar inverter
XMIDP DB D VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 $ local D-bar inverter
XMQN QB Q VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $ output inverter, skewed high
XMQP QB Q VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15 $ output inverter, skewed high
XMKN Q QB VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=1.0 $ weak keeper
XMKP Q QB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1.0 $ weak keeper
XMI1N c1 CLK VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $ chain stage 1 (clocked)
XMI1P c1 CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 $ chain stage 1 (clocked)
XMI2N c2 c1 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 $ chain stage 2
XMI2P c2 c1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.35 $ chain stage 2
XMI3N CLKDB c2 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 $ chain stage 3
XMI3P CLKDB c2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.35 $ chain stage 3
.ends
