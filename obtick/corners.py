"""The one corner table: name -> kit MOS lib section, temperature, supply, Liberty stem.

typ/slow/fast are the kit's Liberty corners (sg13g2_stdcell_<stem>.lib).
"""
from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    lib: str          # section of the kit's cornerMOSlv.lib
    temp: float       # degC
    vdd: float        # V

    @property
    def stem(self) -> str:
        """Liberty file stem, e.g. typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C."""
        t = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.name}_{self.vdd:.2f}".replace(".", "p") + f"V_{t}C"

    def describe(self) -> str:
        return f"{self.name} ({self.lib}, {self.vdd:.2f} V, {self.temp:g} C)"


CORNERS = {
    "typ": Corner("typ", "mos_tt", 25.0, 1.20),
    "slow": Corner("slow", "mos_ss", 125.0, 1.08),
    "fast": Corner("fast", "mos_ff", -40.0, 1.32),
}


class UnknownCorner(ValueError):
    pass


def get(name: str) -> Corner:
    try:
        return CORNERS[name]
    except KeyError:
        raise UnknownCorner(f"unknown corner '{name}' (known: {', '.join(CORNERS)})") from None
