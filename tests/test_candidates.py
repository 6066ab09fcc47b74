"""Drawn candidate tests"""

from sweep_sizer import candidates, sizes


def test_draw_is_fixed_by_its_seed_and_stays_on_the_grid():
    print("8 candidates from seed 7, twice, and from seed 8", flush=True)
    first, again, other = candidates.draw(8, 7), candidates.draw(8, 7), candidates.draw(8, 8)
    values = [sizes.flatten(table) for table in first]
    assert values == [sizes.flatten(table) for table in again]
    assert values != [sizes.flatten(table) for table in other]
    for table, flat in zip(first, values):
        sizes.check(table, "drawn candidate")
        for name, (least, most, step) in candidates.VARIABLES.items():
            assert least <= flat[name] <= most
            assert abs((flat[name] - least) / step - round((flat[name] - least) / step)) < 1e-6
