from dataclasses import dataclass

# kit layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
PR_BOUNDARY = (189, 4)

DBU = 0.001


@dataclass(frozen=True)
class Template:
    site: str = "dikeep_hv_site"
    site_width: float = 0.48
    height: float = 7.56
    track_pitch: float = 0.42

    # rails and tie strips, centred on the cell edges
    rail_width: float = 0.44
    strip_width: float = 0.30
    strip_psd_enclosure: float = 0.03
    strip_contact_pitch: float = 0.48

    # wells, implant and oxide
    nwell_edge: float = 2.90
    nwell_overhang: float = 0.62
    psd_side_overhang: float = 0.07
    psd_top_gap: float = 0.03
    oxide_overhang: float = 0.27

    # device rows
    nmos_bottom: float = 0.58
    nmos_top_limit: float = 2.28
    pmos_bottom_limit: float = 3.52
    pmos_top: float = 6.98
    nmos_length_min: float = 0.60
    pmos_length_min: float = 0.50
    nmos_finger_max: float = 1.70
    pmos_finger_max: float = 3.40
    finger_min: float = 0.30

    # drawing rules of the kit
    contact: float = 0.16
    contact_space: float = 0.18
    contact_active_enclosure: float = 0.07
    contact_poly_enclosure: float = 0.07
    contact_gate_space: float = 0.11
    contact_poly_active_space: float = 0.14
    poly_endcap: float = 0.18
    poly_active_space: float = 0.07
    poly_space: float = 0.25
    active_space: float = 0.21
    active_extension: float = 0.23
    metal1_width: float = 0.16
    metal1_space: float = 0.18
    # M1.e, for Metal1 wider than 0.15 along a run of more than 1.0
    metal1_wide_space: float = 0.22
    metal1_wide_run: float = 1.0
    metal1_endcap: float = 0.05
    via1: float = 0.19
    via1_space: float = 0.22
    via1_metal1_endcap: float = 0.06
    metal2_width: float = 0.20
    metal2_space: float = 0.21
    metal2_endcap: float = 0.05
    side_keepout: float = 0.115

    # minimum areas, in um2
    metal1_area: float = 0.09
    metal2_area: float = 0.144
    poly_area: float = 0.09

    # routing grid rows, clear of both rails
    first_track: int = 2
    last_track: int = 16

    # tap policy
    tap_width_sites: int = 2
    tap_distance: float = 40.0
    # the tap cell's tie columns keep this distance from its side edges, so the pSD of
    # two abutted taps' P+ columns stays pSD.b (0.31) apart. At 0.115 it was 0.17.
    tap_inset: float = 0.20

    @property
    def strip_psd_half(self):
        return self.strip_width / 2 + self.strip_psd_enclosure

    @property
    def pmos_psd_top(self):
        return self.height - self.strip_width / 2 - self.psd_top_gap

    @property
    def nwell_top(self):
        return self.height + self.strip_width / 2 + self.nwell_overhang

    @property
    def oxide_bottom(self):
        return -self.strip_width / 2 - self.oxide_overhang

    @property
    def oxide_top(self):
        return self.height + self.strip_width / 2 + self.oxide_overhang

    @property
    def via_pad(self):
        return self.via1 + 2 * self.via1_metal1_endcap

    @property
    def via_metal2_length(self):
        return self.via1 + 2 * self.metal2_endcap

    @property
    def contact_pad(self):
        return self.contact + 2 * self.metal1_endcap

    @property
    def diffusion_width(self):
        return self.contact + 2 * self.contact_gate_space

    @property
    def end_diffusion(self):
        return self.contact_gate_space + self.contact + self.contact_active_enclosure

    def track_y(self, index):
        return round(index * self.track_pitch, 3)

    def tracks(self):
        return list(range(self.first_track, self.last_track + 1))

    def rated_length(self, kind):
        return self.nmos_length_min if kind == "n" else self.pmos_length_min

    def snap_width(self, width):
        sites = -(-round(width * 1000) // round(self.site_width * 1000))
        return round(sites * self.site_width, 3)


HV = Template()
