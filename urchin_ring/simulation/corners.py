import dataclasses
import re

NAME = re.compile(r"(?P<process>[a-z]{2})_(?:n(?P<cold>\d{2})|(?P<warm>\d{3}))C_(?P<volts>\d)v(?P<hundredths>\d{2})")


@dataclasses.dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float

    @property
    def name(self):
        temp = f"n{-round(self.temp):02d}" if self.temp < 0 else f"{round(self.temp):03d}"
        hundredths = round(self.vdd * 100)
        return f"{self.process}_{temp}C_{hundredths // 100}v{hundredths % 100:02d}"

    def __str__(self):
        return self.name


def parse(name):
    match = NAME.fullmatch(name)
    if not match:
        raise ValueError(f"corner name {name!r} is not of the form tt_027C_1v80 or tt_n40C_1v50")
    temp = -int(match["cold"]) if match["cold"] else int(match["warm"])
    return Corner(match["process"], int(match["volts"]) + int(match["hundredths"]) / 100, float(temp))


NOMINAL = parse("tt_027C_1v80")
KIT_REFERENCE = parse("tt_025C_1v80")
