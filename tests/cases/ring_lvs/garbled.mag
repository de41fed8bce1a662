garbage, not a Magic layout
