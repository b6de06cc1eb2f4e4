import benchdata
from bouts import pulse

PERIOD_BITS = 130
LONE_HIGH_BIT = 32
LONE_LOW_BIT = 97


def main():
    columns = benchdata.read_columns(benchdata.run_file("asym.txt"))
    differential = columns["v(xdut.dp)"] - columns["v(xdut.dn)"]
    figure = pulse.area_asymmetry_pct(columns["time"], differential, lone_high_bit=LONE_HIGH_BIT,
                                      lone_low_bit=LONE_LOW_BIT, bit_period=benchdata.BIT_PERIOD,
                                      t_start=PERIOD_BITS * benchdata.BIT_PERIOD)
    print(f"area_pct = {figure:.5f}")


if __name__ == "__main__":
    benchdata.run(main)
