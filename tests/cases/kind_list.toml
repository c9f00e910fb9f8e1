[[cell]]
name = "pair_kind_list"
kind = ["pair"]
