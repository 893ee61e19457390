import math

import pytest

from model.bitline import ModelError
from model.failures import q_function, read_failure_probability

FACTORS = [0.0, 0.5, 1.0, 1.5, 2.0]


def linear(volts):
    return [volts * k for k in FACTORS]


def test_fixed_differential_against_noise_alone():
    p = read_failure_probability(FACTORS, linear(25e-3), 0.0, 0.0, 0.0, 5e-3)
    assert p == pytest.approx(q_function(5.0), rel=1e-6)
    assert q_function(5.0) == pytest.approx(2.8665e-7, rel=1e-3)


def test_offset_mean_counts_on_both_data_values():
    p = read_failure_probability(FACTORS, linear(15e-3), 0.0, 5e-3, 5e-3, 0.0)
    assert p == pytest.approx((q_function(2.0) + q_function(4.0)) / 2, rel=1e-6)
    assert read_failure_probability(FACTORS, linear(15e-3), 0.0, -5e-3, 5e-3, 0.0) == pytest.approx(p, rel=1e-9)


def test_current_spread_adds_to_the_error_in_quadrature():
    # with the differential linear in the current, D s z and the error add as normal variables
    p = read_failure_probability(FACTORS, linear(30e-3), 0.1, 0.0, 4e-3, 3e-3)
    assert p == pytest.approx(q_function(30 / math.sqrt(25 + 9)), rel=1e-3)


def test_noise_and_offset_add_in_quadrature():
    both = read_failure_probability(FACTORS, linear(25e-3), 0.0, 0.0, 3e-3, 4e-3)
    assert both == pytest.approx(q_function(5.0), rel=1e-6)


def test_without_spread_a_read_fails_only_below_the_offset():
    assert read_failure_probability(FACTORS, linear(10e-3), 0.0, 5e-3, 0.0, 0.0) == 0.0
    assert read_failure_probability(FACTORS, linear(4e-3), 0.0, 5e-3, 0.0, 0.0) == 0.5


def test_garbled_tables_fail():
    with pytest.raises(ModelError):
        read_failure_probability([1.0], [0.1], 0.1, 0, 1e-3, 0)
    with pytest.raises(ModelError):
        read_failure_probability([0.0, 1.0, 0.5], [0, 0.1, 0.05], 0.1, 0, 1e-3, 0)
    with pytest.raises(ModelError):
        read_failure_probability(FACTORS, linear(0.1)[:-1], 0.1, 0, 1e-3, 0)
    with pytest.raises(ModelError):
        read_failure_probability(FACTORS, linear(0.1), -0.1, 0, 1e-3, 0)
