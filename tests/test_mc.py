"""Monte Carlo: a fixed seed reproduces its result, seeds differ, and the MC row is held per seed."""
from whirlo.benches import Context
from whirlo.benches import tb_detector_mc as mc
from whirlo.corners import load_set
from whirlo.pdk import repo_root
from whirlo.sim import run_many


def _ctx(seed_index: int, tag: str) -> Context:
    c = load_set("mc")[seed_index]
    return Context(c, repo_root() / "netlist", "schematic")


def test_same_seed_same_result_and_seeds_differ():
    a, b = _ctx(0, "a"), _ctx(1, "b")
    jobs = [mc.jobs(a)[0], mc.jobs(b)[0]]
    again = mc.jobs(a)[0]
    again = type(again)(again.deck, again.corner, again.temp_c, again.vdd_v, again.params,
                        name=again.name + "_again")
    ra, rb, ra2 = run_many(jobs + [again])
    va = mc.rows(a, [ra])[0].value
    assert va == mc.rows(a, [ra2])[0].value            # bit-identical with the same seed
    assert va != mc.rows(b, [rb])[0].value             # another seed draws other mismatch
    assert 0.3 < va < 0.9


def test_seed_is_in_the_deck():
    assert ".options seed=7\n" in mc.deck_text(7)
    assert ".options seed" not in mc.deck_text(None)
