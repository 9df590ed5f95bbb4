* a subcircuit defined nowhere
XMN Y A VSS VSS nokit_nmos w=1u l=0.6u
