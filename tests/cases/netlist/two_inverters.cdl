* a buffer of two inverters: no storage loop anywhere
.SUBCKT two_inverters A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MI0 mid A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MI1 mid A VPWR VPB pfet_01v8_hvt m=1 w=0.64 l=0.15
MI2 Y mid VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
MI3 Y mid VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
.ENDS two_inverters
