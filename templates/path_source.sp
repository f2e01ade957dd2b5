v{{NAME}} {{NODE}} 0 pwl({{PWL}})
