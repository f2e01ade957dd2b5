c{{NAME}} {{NODE}} 0 {{C}}
