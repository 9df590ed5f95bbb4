* no length, so the model default applies
XMN Y A VSS VSS sg13_hv_nmos w=1.0u
