* a mos of a model the library does not use
MN0 Y A VSS VSS nokit_nmos w=1u l=0.6u
