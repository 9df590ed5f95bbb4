* a diode clamp, a letter the check has no rule for
VDD vdd 0 3.3
DCLAMP vdd 0 dclamp
