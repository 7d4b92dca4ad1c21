import dataclasses

import pytest

from rageflop.checks import offgrid
from rageflop.liberty.header import kit_thresholds
from rageflop.measure import constraint
from rageflop.measure.seeds import PREDICTED_HALF_WIDTH_S
from tests.measure.test_history import CONSTRAINT_LIMIT_PS, PS, sample_value, written_job


# edfxtp_1's DE-falling hold at the SP corner bends along the DE slew inside the cell of clock slews
# 0.325 to 0.5 ns and DE slews 0.15 to 0.325 ns, where the table's four corners agree with direct searches
@pytest.mark.ngspice
def test_enable_hold_inside_a_cell_is_within_bound_of_the_sp_sample(tmp_path):
    corner = "tt_025C_1v80_sp"
    job = written_job(tmp_path, "edfxtp_1", corner)
    arc = job.cell.constraint_arc("hold_DE")
    arc = dataclasses.replace(arc, criteria={"fall": arc.criteria["fall"]})
    point = (0.4125, 0.2)
    table_ps = sample_value(corner, job.cell, arc, "fall", point) * 1e3
    seeds = {("fall", point): (table_ps * PS, PREDICTED_HALF_WIDTH_S)}
    direct = constraint.search(job, arc, [point], seeds, kit_thresholds(), "bend", direct=True,
                               resolution_s=offgrid.DIRECT_RESOLUTION_S, max_probes=offgrid.DIRECT_MAX_PROBES)
    direct_ps = direct[point]["fall"] / PS
    assert abs(direct_ps - table_ps) <= CONSTRAINT_LIMIT_PS, \
        f"direct {direct_ps:.2f} ps against the sample's {table_ps:.2f} ps"
