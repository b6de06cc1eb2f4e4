import benchdata

RELEASE = 240 * benchdata.BIT_PERIOD
RECEIVER_CASES = (1, 2, 3, 4)


def main():
    times = []
    for case in RECEIVER_CASES:
        columns = benchdata.read_columns(benchdata.run_file(f"idle_{case}"))
        times.append(benchdata.settling_time(columns, RELEASE))
        print(f"receiver case {case}: wake {times[-1] * 1e9:.1f} ns")

    # Printed only once every case has settled
    for value in times:
        print(f"wake_ns = {value * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except benchdata.Unsettled as error:
        print(f"no figure: {error}")
    except (benchdata.BenchError, ValueError, KeyError) as error:
        benchdata.fail(str(error))
