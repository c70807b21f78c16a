from measure import trim as trim_search
from measure.conversion import lsb

NAMES = [f"y{i}_t{t}" for t in (0, 15) for i in range(4)]


def evaluate(values, vrefh, vrefl):
    vbit = vrefh - vrefl
    step = lsb(vrefh, vrefl)
    low = trim_search.solve_cycle(*(values[f"y{i}_t0"] for i in range(4)), vbit)
    high = trim_search.solve_cycle(*(values[f"y{i}_t15"] for i in range(4)), vbit)

    def dnl_at(code):
        a, b, _ = trim_search.interpolate(low, high, code)
        return trim_search.dnl_from_cycle(a, b, vbit, step)

    code, _ = trim_search.search(dnl_at)
    dnl = dnl_at(code)
    in_range = dnl_at(0) >= 0 >= dnl_at(trim_search.TRIM_CODES - 1)
    return dict(a_t0=low[0], b_t0=low[1], c_t0_mv=low[2] * 1e3,
                a_t15=high[0], b_t15=high[1], c_t15_mv=high[2] * 1e3,
                dnl_trim0_lsb=dnl_at(0), dnl_trim15_lsb=dnl_at(trim_search.TRIM_CODES - 1),
                trim_code=code, dnl_after_trim_lsb=dnl,
                trim_ok=1 if in_range and abs(dnl) <= 0.5 else 0)
