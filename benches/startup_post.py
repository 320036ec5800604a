import sys

from measure import MeasureError, read_wrdata, run_dir, startup_settle


def main():
    files = sorted(run_dir().glob("startup_*.dat"))
    if not files:
        raise MeasureError("no startup_*.dat in the run folder")

    worst = None
    for path in files:
        try:
            result = startup_settle(*read_wrdata(path))
        except MeasureError as error:
            raise MeasureError(f"{path.name}: {error}") from None
        settle_ns = result["t_settle"] * 1e9
        print(f"settle {path.name} {settle_ns:.2f} ns final {result['final']:.4f} V")
        worst = settle_ns if worst is None else max(worst, settle_ns)

    print(f"t_settle_ns = {worst:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"startup_post: {error}")
