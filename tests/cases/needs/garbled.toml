[[corner
name = "tt"
