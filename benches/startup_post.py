import benchdata


def main():
    columns = benchdata.read_columns(benchdata.run_file("startup.txt"))
    above = columns["v(iref)"] - columns["v(vdd)"]
    print(f"reference pin: at most {above.max() * 1e3:.1f} mV above vdd, {columns['v(iref)'].max():.3f} V at its highest")
    differential, common = benchdata.settling_time(columns, 0.0)
    print(f"differential {differential * 1e6:.3f} us, common mode {common * 1e6:.3f} us")
    print(f"settle_us = {max(differential, common) * 1e6:.3f}")


if __name__ == "__main__":
    benchdata.run(main)
