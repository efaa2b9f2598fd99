* the second transistor lost its bulk node and model
.SUBCKT short_mos A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MI0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
MI1 Y A VPWR
+ w=1.0 l=0.15
.ENDS short_mos
