import os


class Tech:
    def __init__(self):
        techName = "../sg13g2"
        jsonTechFile = techName + "_tech.json"
        techFilePath = os.path.join(os.path.dirname(__file__), jsonTechFile)
