* channel
.subckt channel VDD VDDH VSS VSSA VB0 VB1 VB2 VB3 VB4 VCD VPC VNC B0 B1 B2 B3 B4 CATH ANOD SHORT VMID ELEC
xdac VDD VSS VSSA VB0 VB1 VB2 VB3 VB4 VCD B0 B1 B2 B3 B4 IDAC channel_dac
xdriver VDDH VSS IDAC VPC VNC ANOD_H ANOD_HB CATH_H CATH_HB ELEC output_driver
xshort VDDH VSS ELEC VMID SHORT_H SHORT_HB short_switch

* phase enables to the driver domain
xshiftcath VDD VDDH VSS CATH CATH_H CATH_HB level_shifter
xshiftanod VDD VDDH VSS ANOD ANOD_H ANOD_HB level_shifter
xshiftshort VDD VDDH VSS SHORT SHORT_H SHORT_HB level_shifter

* The leaves abut as one column, so IDAC and the shifter outputs are wires inside the drawn
* cells and carry no estimated load here.

.ends
