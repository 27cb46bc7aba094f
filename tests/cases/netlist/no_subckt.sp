* only a comment

