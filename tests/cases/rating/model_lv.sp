* a thin-oxide device of the kit
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.5u
