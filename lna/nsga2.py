"""NSGA-II with constrained domination, after "Optimization of a LNA Using Genetic Algorithm", section 3.

Every objective is minimised. A violation of zero is feasible. evaluate(x) takes an (n, d) array
and returns the (n, m) objectives and the n total violations.
"""

from dataclasses import dataclass, field

import numpy as np


def dominates(first, second):
    return bool(np.all(first <= second) and np.any(first < second))


def constrained_dominates(first, first_violation, second, second_violation):
    """Feasible beats infeasible, the smaller violation wins between infeasible points, else Pareto domination."""
    if first_violation <= 0 and second_violation <= 0:
        return dominates(first, second)
    if first_violation <= 0:
        return True
    if second_violation <= 0:
        return False
    return first_violation < second_violation


def domination_matrix(objectives, violations=None):
    """Entry (i, j) is true when point i constrained-dominates point j."""
    objectives = np.asarray(objectives, dtype=float)
    count = len(objectives)
    violations = np.zeros(count) if violations is None else np.maximum(np.asarray(violations, dtype=float), 0)

    less_equal = np.all(objectives[:, None, :] <= objectives[None, :, :], axis=2)
    less = np.any(objectives[:, None, :] < objectives[None, :, :], axis=2)
    pareto = less_equal & less

    feasible = violations <= 0
    both = feasible[:, None] & feasible[None, :]
    only_first = feasible[:, None] & ~feasible[None, :]
    neither = ~feasible[:, None] & ~feasible[None, :]
    smaller = violations[:, None] < violations[None, :]
    return (both & pareto) | only_first | (neither & smaller)


def non_dominated_sort(objectives, violations=None):
    """Fast non-dominated sort. Returns the rank of every point, 0 for the first front."""
    matrix = domination_matrix(objectives, violations)
    count = len(matrix)
    dominated_by = matrix.sum(axis=0)
    rank = np.full(count, -1)
    front = np.flatnonzero(dominated_by == 0)
    level = 0
    while front.size:
        rank[front] = level
        dominated_by = dominated_by - matrix[front].sum(axis=0)
        dominated_by[rank >= 0] = -1
        front = np.flatnonzero(dominated_by == 0)
        level += 1
    return rank


def crowding_distance(objectives):
    """Crowding distance of the points of one front, equations 2 and 3. Boundary points get infinity."""
    objectives = np.asarray(objectives, dtype=float)
    count, size = objectives.shape
    distance = np.zeros(count)
    if count <= 2:
        distance[:] = np.inf
        return distance
    for k in range(size):
        order = np.argsort(objectives[:, k], kind="stable")
        values = objectives[order, k]
        distance[order[0]] = distance[order[-1]] = np.inf
        span = values[-1] - values[0]
        if span > 0:
            distance[order[1:-1]] += (values[2:] - values[:-2]) / span
    return distance


def crowding_by_front(objectives, rank):
    distance = np.zeros(len(rank))
    for level in np.unique(rank):
        members = np.flatnonzero(rank == level)
        distance[members] = crowding_distance(objectives[members])
    return distance


def tournament(rng, rank, crowding, count):
    """Binary tournament: lower rank wins, then larger crowding distance, then a coin toss."""
    first = rng.integers(len(rank), size=count)
    second = rng.integers(len(rank), size=count)
    coin = rng.random(count) < 0.5
    better_rank = rank[first] < rank[second]
    same_rank = rank[first] == rank[second]
    better_crowding = crowding[first] > crowding[second]
    same_crowding = crowding[first] == crowding[second]
    first_wins = better_rank | (same_rank & better_crowding) | (same_rank & same_crowding & coin)
    return np.where(first_wins, first, second)


def sbx(rng, first, second, lower, upper, eta=15.0, probability=0.9):
    """Simulated binary crossover with bounds, one child pair from each parent pair."""
    pairs, size = first.shape
    cross = (rng.random((pairs, 1)) < probability) & (rng.random((pairs, size)) < 0.5)
    cross &= np.abs(first - second) > 1e-14 * (upper - lower)

    low = np.minimum(first, second)
    high = np.maximum(first, second)
    gap = np.where(cross, high - low, 1.0)
    random = rng.random((pairs, size))

    def spread(room):
        beta = 1.0 + 2.0 * room / gap
        alpha = 2.0 - beta ** -(eta + 1.0)
        inside = random <= 1.0 / alpha
        ratio = np.where(inside, random * alpha, 1.0 / np.maximum(2.0 - random * alpha, 1e-300))
        return ratio ** (1.0 / (eta + 1.0))

    child_low = np.clip(0.5 * (low + high - spread(low - lower) * (high - low)), lower, upper)
    child_high = np.clip(0.5 * (low + high + spread(upper - high) * (high - low)), lower, upper)

    swap = rng.random((pairs, size)) < 0.5
    first_child = np.where(swap, child_high, child_low)
    second_child = np.where(swap, child_low, child_high)
    first = np.where(cross, first_child, first)
    second = np.where(cross, second_child, second)
    return first, second


def polynomial_mutation(rng, x, lower, upper, eta=20.0, probability=None):
    """Polynomial mutation with bounds, each variable mutated with the given probability (1/d unless set)."""
    x = x.copy()
    count, size = x.shape
    probability = 1.0 / size if probability is None else probability
    mutate = rng.random((count, size)) < probability
    span = upper - lower
    delta1 = (x - lower) / span
    delta2 = (upper - x) / span
    random = rng.random((count, size))
    power = 1.0 / (eta + 1.0)
    below = random < 0.5
    value = np.where(below,
                     2.0 * random + (1.0 - 2.0 * random) * (1.0 - delta1) ** (eta + 1.0),
                     2.0 * (1.0 - random) + 2.0 * (random - 0.5) * (1.0 - delta2) ** (eta + 1.0))
    deltaq = np.where(below, value ** power - 1.0, 1.0 - value ** power)
    x = np.where(mutate, x + deltaq * span, x)
    return np.clip(x, lower, upper)


def select(objectives, violations, count):
    """Indices of the survivors: whole fronts in rank order, the last front cut by crowding distance."""
    rank = non_dominated_sort(objectives, violations)
    crowding = crowding_by_front(objectives, rank)
    order = np.lexsort((-crowding, rank))
    return order[:count]


@dataclass
class Result:
    x: np.ndarray
    objectives: np.ndarray
    violations: np.ndarray
    rank: np.ndarray
    crowding: np.ndarray
    evaluations: int
    history: list = field(default_factory=list)

    def front(self):
        """Indices of the feasible first front."""
        return np.flatnonzero((self.rank == 0) & (self.violations <= 0))


def optimise(evaluate, lower, upper, population=48, generations=40, seed=1, initial=None,
             crossover_eta=15.0, crossover_probability=0.9, mutation_eta=20.0, mutation_probability=None,
             report=None):
    """Run NSGA-II and return the last population with its ranks. report(generation, result) is called after each."""
    lower = np.asarray(lower, dtype=float)
    upper = np.asarray(upper, dtype=float)
    if population % 2:
        raise ValueError("population must be even")
    rng = np.random.default_rng(seed)

    if initial is None:
        x = lower + rng.random((population, lower.size)) * (upper - lower)
    else:
        x = np.clip(np.asarray(initial, dtype=float), lower, upper)
        if x.shape != (population, lower.size):
            raise ValueError(f"initial population must be {population} x {lower.size}")
    objectives, violations = evaluate(x)
    evaluations = population
    history = []

    for generation in range(generations + 1):
        rank = non_dominated_sort(objectives, violations)
        crowding = crowding_by_front(objectives, rank)
        result = Result(x, objectives, violations, rank, crowding, evaluations, history)
        history.append(objectives[(rank == 0) & (violations <= 0)].copy())
        if report:
            report(generation, result)
        if generation == generations:
            return result

        # offspring
        parents = tournament(rng, rank, crowding, population)
        first, second = sbx(rng, x[parents[0::2]], x[parents[1::2]], lower, upper,
                            crossover_eta, crossover_probability)
        children = np.empty_like(x)
        children[0::2] = first
        children[1::2] = second
        children = polynomial_mutation(rng, children, lower, upper, mutation_eta, mutation_probability)
        child_objectives, child_violations = evaluate(children)
        evaluations += population

        # elitist survival
        merged_x = np.vstack([x, children])
        merged_objectives = np.vstack([objectives, child_objectives])
        merged_violations = np.concatenate([violations, child_violations])
        keep = select(merged_objectives, merged_violations, population)
        x, objectives, violations = merged_x[keep], merged_objectives[keep], merged_violations[keep]
