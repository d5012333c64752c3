# no cell tables
title = "empty"
