* an inverter whose pin info swaps input and output
.SUBCKT wrong_pininfo A VGND VNB VPB VPWR Y
*.PININFO A:O VGND:I VNB:I VPB:I VPWR:I Y:I
MI0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
MI1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
.ENDS wrong_pininfo
