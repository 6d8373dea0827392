* channel
.subckt channel VDD VDDH VSS VSSA VB0 VB1 VB2 VB3 VB4 VCD VPC VNC B0 B1 B2 B3 B4 CATH ANOD SHORT VMID ELEC
xdac VDD VSS VSSA VB0 VB1 VB2 VB3 VB4 VCD B0 B1 B2 B3 B4 IDAC channel_dac
xdriver VDDH VSS IDAC VPC VNC ANOD_H ANOD_HB CATH_H CATH_HB ELEC output_driver
xshort VDDH VSS ELEC VMID SHORT_H SHORT_HB short_switch

* phase enables to the driver domain
xshiftcath VDD VDDH VSS CATH CATH_H CATH_HB level_shifter
xshiftanod VDD VDDH VSS ANOD ANOD_H ANOD_HB level_shifter
xshiftshort VDD VDDH VSS SHORT SHORT_H SHORT_HB level_shifter

* wire loads, estimated
cidac IDAC VSS 30f
ccathh CATH_H VSS 20f
ccathhb CATH_HB VSS 20f
canodh ANOD_H VSS 20f
canodhb ANOD_HB VSS 20f
cshorth SHORT_H VSS 20f
cshorthb SHORT_HB VSS 20f

.ends
