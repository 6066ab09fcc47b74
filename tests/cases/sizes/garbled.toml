# Test case: a sizes file that is not TOML
[pixel
follower_w = = 1.0
