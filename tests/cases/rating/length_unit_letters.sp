* sizes with unit letters after the scale factor, as ngspice reads them
XMN Y A VSS VSS sg13_hv_nmos w=1.00um l=0.60um
XMP Y A VDD VDD sg13_hv_pmos W = 2.00um L = 0.50um
