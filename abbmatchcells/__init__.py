# abbmatchcells
