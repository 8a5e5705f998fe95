# edge_positions.toml   edge positions for the behavioural monitor of the tests
# Written for the tests: every edge halfway between tail and decision.
[tt]
uv_rising = 0.50
uv_falling = 0.50
ov_rising = 0.50
ov_falling = 0.50
