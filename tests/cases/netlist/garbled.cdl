q8#x!! lorem ipsum 0x1f
%%% ~~ .-. =
