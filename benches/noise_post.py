import re
from collections import defaultdict

import numpy

import benchdata

# ngspice's per-device totals are wrong for the kit's OSDI devices, so only the per-source vectors
# (onoise_total_<device>_<source>) are added up
SOURCE = re.compile(r"onoise_total_(\S+?)_(flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|rjund|rjuns|"
                    r"rsource|rwell|thermal|1overf|body thermal noise|body 1/f noise|end \d resistance thermal noise|"
                    r"end \d parasitic shot noise)\s*=\s*(\S+)$")
# Grouped by block, since the extractions keep the schematic's names only for the merged transistors
GROUPS = (("range switches", r"xmfb\.x[st]\d"), ("network resistors and other devices", r"xmfb\."),
          ("core", r"xota\."), ("bias", r"xbias\."), ("ADC load", r"xadc"), ("driver resistance and bench", r""))


def main():
    power = defaultdict(float)
    total = None
    for line in benchdata.run_file("noise_sources.txt").read_text().splitlines():
        line = line.strip()
        if line.startswith("onoise_total ="):
            total = float(line.split("=")[1])
        elif match := SOURCE.match(line):
            name = next(group for group, pattern in GROUPS if re.search(pattern, match[1]))
            power[name] += float(match[3]) ** 2
    if total is None or not power:
        raise benchdata.BenchError("noise_sources.txt holds no onoise_total or no noise source")

    summed = numpy.sqrt(sum(power.values()))
    if abs(summed / total - 1) > 0.01:
        raise benchdata.BenchError(f"the sources add up to {summed * 1e6:.2f} uV, not the total {total * 1e6:.2f} uV")
    for name, value in sorted(power.items(), key=lambda item: -item[1]):
        print(f"{name}: {numpy.sqrt(value) * 1e6:.1f} uV")


if __name__ == "__main__":
    benchdata.run(main)
