import pytest

from laddroopsizer import benches, extraction, pending
from laddroopsizer.designs import default

# B4 where it binds, which the 4 to 5% over-count of CC and C_VRM flatters, run again on the extracted netlist with the
# overlap under the MIM units removed.
THIN = [
    ("B4_droop", "ss_hot", 3.6, {"delay": "10u"}),
    ("B4_droop", "ss_hot", 2.4, {"delay": "10u"}),
]


@pytest.mark.parametrize("row, corner, vdd, parameters", THIN)
def test_thin_margin_without_the_overlap(row, corner, vdd, parameters, tmp_path):
    ldo = default()
    as_is, less, target, _ = extraction.run_row(row, corner, vdd, ldo, benches.EXTRACTED / f"{ldo.name}.spice", tmp_path,
                                                parameters)
    key = extraction.key(row, corner, vdd)
    figure = f"{less:.6g} with the overlap removed against {extraction.limits(target)}, {as_is:.6g} as extracted"
    verdict = pending.judge(key, target.margin(less) >= 0, figure, pending.read())
    print(f"{key}: {verdict}: {figure}")
