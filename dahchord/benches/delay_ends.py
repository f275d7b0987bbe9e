import sys

from dahchord.benches import blocks
from dahchord.benches.ngspice import SimulationError, corner_env

ENDS = [0, 63]


def ends_range(delays):
    """Delay from the first to the last code scanned, the shorter of the rise and fall spans (s)."""
    spans = []
    for edge in ("rise", "fall"):
        d = delays[edge]
        if len(d) < 2 or not all(x == x and x > 0 for x in d):
            raise ValueError(f"the {edge} delays are not two or more positive values")
        spans.append(d[-1] - d[0])
    return min(spans)


def main():
    try:
        env = corner_env()
        body, kit = blocks.bench_body("benches/ck_dly.sp", "build/kitcells/bench.sp")
        d = blocks.run_ck_dly_scan(env, body, kit, ENDS, float(env["SIGNOFF_VDD"]), "ends")
        span = ends_range(d)
    except (SimulationError, ValueError, OSError) as exc:
        print(f"delay_ends: FAILED: {exc}", file=sys.stderr)
        return 1
    for i, code in enumerate(ENDS):
        print(f"dl_rise{code}_ps = {d['rise'][i] * 1e12:.2f}")
        print(f"dl_fall{code}_ps = {d['fall'][i] * 1e12:.2f}")
    print(f"dl_ends_range_ps = {span * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
