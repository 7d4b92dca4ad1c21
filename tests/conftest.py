import shutil
from pathlib import Path

import pytest

from rageflop import cells
from rageflop.ageing import corners
from rageflop.measure.bench import Job, write_netlists

FIXTURES = Path(__file__).resolve().parent / "fixtures"


@pytest.fixture
def extracted_job(tmp_path):
    """A dfxtp_1 job at a corner, with the fixture's extracted netlist in its build folder."""
    def make(corner=corners.FRESH):
        job = Job(cells.cell("dfxtp_1"), corner, tmp_path)
        job.extracted.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(FIXTURES / "sky130_fd_sc_hd__dfxtp_1.spice", job.extracted)
        return job
    return make


@pytest.fixture
def job(extracted_job):
    """dfxtp_1 at the fresh corner, with its template and corner netlists written."""
    job = extracted_job()
    write_netlists(job)
    return job
