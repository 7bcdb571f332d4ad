# A configuration cut off inside a table header
[[corner
name = "tt"
