* empty header: the test cells carry their own level-1 models
