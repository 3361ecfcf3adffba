import numpy as np
import pytest

from lna import nsga2


def test_ranks_of_a_hand_made_set():
    points = np.array([
        [1, 5], [2, 3], [4, 1],
        [3, 4], [5, 2],
        [5, 5],
        [6, 6],
    ], dtype=float)
    assert nsga2.non_dominated_sort(points).tolist() == [0, 0, 0, 1, 1, 2, 3]


def test_ranks_do_not_depend_on_order():
    points = np.array([[6, 6], [5, 2], [1, 5], [5, 5], [4, 1], [3, 4], [2, 3]], dtype=float)
    assert nsga2.non_dominated_sort(points).tolist() == [3, 1, 0, 2, 0, 1, 0]


def test_equal_points_share_a_rank():
    points = np.array([[1, 1], [1, 1], [2, 2]], dtype=float)
    assert nsga2.non_dominated_sort(points).tolist() == [0, 0, 1]


def test_ranks_with_three_objectives():
    points = np.array([[1, 2, 3], [3, 2, 1], [2, 2, 2], [2, 3, 3], [3, 3, 3], [4, 4, 4]], dtype=float)
    assert nsga2.non_dominated_sort(points).tolist() == [0, 0, 0, 1, 2, 3]


def test_crowding_distance_worked_by_hand():
    # f1 spans 4 and f2 spans 4: (1, 2) gets (3 - 0) / 4 + (4 - 1) / 4, (3, 1) gets (4 - 1) / 4 + (2 - 0) / 4
    front = np.array([[0, 4], [1, 2], [3, 1], [4, 0]], dtype=float)
    distance = nsga2.crowding_distance(front)
    assert np.isinf(distance[0]) and np.isinf(distance[3])
    assert distance[1] == pytest.approx(1.5)
    assert distance[2] == pytest.approx(1.25)


def test_crowding_distance_in_any_order():
    front = np.array([[3, 1], [4, 0], [0, 4], [1, 2]], dtype=float)
    distance = nsga2.crowding_distance(front)
    assert distance[0] == pytest.approx(1.25)
    assert distance[3] == pytest.approx(1.5)
    assert np.isinf(distance[1]) and np.isinf(distance[2])


def test_crowding_distance_of_two_points_is_infinite():
    assert np.all(np.isinf(nsga2.crowding_distance(np.array([[0.0, 1.0], [1.0, 0.0]]))))


def test_crowding_distance_with_a_flat_objective():
    front = np.array([[0, 1], [1, 1], [3, 1], [4, 1]], dtype=float)
    distance = nsga2.crowding_distance(front)
    assert distance[1] == pytest.approx(0.75)
    assert distance[2] == pytest.approx(0.75)


def test_constrained_domination():
    good = np.array([1.0, 1.0])
    bad = np.array([5.0, 5.0])
    # feasible beats infeasible whatever the objectives
    assert nsga2.constrained_dominates(bad, 0.0, good, 0.1)
    assert not nsga2.constrained_dominates(good, 0.1, bad, 0.0)
    # between infeasible points the smaller violation wins
    assert nsga2.constrained_dominates(bad, 0.2, good, 0.5)
    assert not nsga2.constrained_dominates(good, 0.5, bad, 0.2)
    # between feasible points plain domination
    assert nsga2.constrained_dominates(good, 0.0, bad, 0.0)
    assert not nsga2.constrained_dominates(np.array([1.0, 5.0]), 0.0, np.array([5.0, 1.0]), 0.0)


def test_ranks_with_violations():
    points = np.array([[5, 5], [1, 1], [0, 0], [2, 3], [3, 2]], dtype=float)
    violations = np.array([0.0, 0.3, 0.1, 0.0, 0.0])
    assert nsga2.non_dominated_sort(points, violations).tolist() == [1, 3, 2, 0, 0]


def test_domination_matrix_agrees_with_the_pairwise_rule():
    rng = np.random.default_rng(3)
    points = rng.integers(0, 4, size=(12, 2)).astype(float)
    violations = np.where(rng.random(12) < 0.3, rng.random(12), 0.0)
    matrix = nsga2.domination_matrix(points, violations)
    for i in range(12):
        for j in range(12):
            assert matrix[i, j] == nsga2.constrained_dominates(points[i], violations[i], points[j], violations[j])


def test_tournament_prefers_rank_then_crowding():
    rng = np.random.default_rng(1)
    winners = nsga2.tournament(rng, np.array([0, 1]), np.array([0.0, np.inf]), 4000)
    # the loser only wins when drawn twice
    assert np.mean(winners == 1) == pytest.approx(0.25, abs=0.03)
    winners = nsga2.tournament(rng, np.array([0, 0]), np.array([np.inf, 0.5]), 4000)
    assert np.mean(winners == 1) == pytest.approx(0.25, abs=0.03)


def test_variation_stays_in_bounds():
    rng = np.random.default_rng(2)
    lower = np.array([0.0, -1.0, 10.0])
    upper = np.array([1.0, 1.0, 20.0])
    first = lower + rng.random((200, 3)) * (upper - lower)
    second = lower + rng.random((200, 3)) * (upper - lower)
    children = nsga2.sbx(rng, first, second, lower, upper, eta=2.0, probability=1.0)
    mutated = nsga2.polynomial_mutation(rng, np.vstack(children), lower, upper, eta=2.0, probability=1.0)
    for x in (*children, mutated):
        assert np.all(x >= lower) and np.all(x <= upper)
    assert not np.allclose(mutated, np.vstack(children))


def test_sbx_keeps_the_pair_mean_away_from_bounds():
    rng = np.random.default_rng(4)
    first = np.full((2000, 1), 0.45)
    second = np.full((2000, 1), 0.55)
    child_first, child_second = nsga2.sbx(rng, first, second, np.array([0.0]), np.array([1.0]), probability=1.0)
    assert np.allclose(child_first + child_second, 1.0)
    assert np.any(child_first != first)


def test_variation_without_probability_changes_nothing():
    rng = np.random.default_rng(5)
    x = rng.random((10, 4))
    lower, upper = np.zeros(4), np.ones(4)
    first, second = nsga2.sbx(rng, x[:5], x[5:], lower, upper, probability=0.0)
    assert np.array_equal(first, x[:5]) and np.array_equal(second, x[5:])
    assert np.array_equal(nsga2.polynomial_mutation(rng, x, lower, upper, probability=0.0), x)


def distance_to_front(objectives, front):
    """Distance of each point to the nearest point of a densely sampled analytic front."""
    gaps = np.linalg.norm(objectives[:, None, :] - front[None, :, :], axis=2)
    return gaps.min(axis=1)


def zdt1(x):
    f1 = x[:, 0]
    g = 1 + 9 * x[:, 1:].sum(axis=1) / (x.shape[1] - 1)
    return np.column_stack([f1, g * (1 - np.sqrt(f1 / g))]), np.zeros(len(x))


def test_zdt1_front():
    result = nsga2.optimise(zdt1, np.zeros(10), np.ones(10), population=60, generations=150, seed=1)
    found = result.objectives[result.front()]
    t = np.linspace(0, 1, 2001)
    exact = np.column_stack([t, 1 - np.sqrt(t)])
    assert len(found) == 60
    assert distance_to_front(found, exact).mean() < 5e-3
    assert distance_to_front(found, exact).max() < 3e-2
    assert found[:, 0].min() < 0.01 and found[:, 0].max() > 0.99


def test_schaffer_front_with_a_constraint():
    # SCH with x >= 1: the front is x in [1, 2]
    def problem(x):
        objectives = np.column_stack([x[:, 0] ** 2, (x[:, 0] - 2) ** 2])
        return objectives, np.maximum(1.0 - x[:, 0], 0.0)

    result = nsga2.optimise(problem, [-10.0], [10.0], population=40, generations=60, seed=1)
    members = result.front()
    t = np.linspace(1, 2, 2001)
    exact = np.column_stack([t**2, (t - 2) ** 2])
    assert np.all(result.x[members, 0] >= 1.0)
    assert distance_to_front(result.objectives[members], exact).max() < 2e-2
    assert result.x[members, 0].min() < 1.02 and result.x[members, 0].max() > 1.98


def test_fixed_seed_repeats():
    first = nsga2.optimise(zdt1, np.zeros(5), np.ones(5), population=20, generations=10, seed=7)
    second = nsga2.optimise(zdt1, np.zeros(5), np.ones(5), population=20, generations=10, seed=7)
    assert np.array_equal(first.x, second.x)


def test_odd_population_is_refused():
    with pytest.raises(ValueError):
        nsga2.optimise(zdt1, np.zeros(3), np.ones(3), population=7, generations=1)
