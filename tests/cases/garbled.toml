[[corner]]
name = "hot"
this line is no key
