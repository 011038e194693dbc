[[corner]]
name = "tt"
process = "tt"
temp = 27

[[corner]]
name = "tt"
process = "tt"
temp = 85
