* pmos just under its rated length
XMP Y A VDD VDD sg13_hv_pmos w=1.0u l=0.49u
