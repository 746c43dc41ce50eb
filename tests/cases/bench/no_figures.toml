# nothing to judge
