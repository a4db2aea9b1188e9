import shutil


def fresh_folder(folder):
    """folder, emptied of an earlier run and made again"""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder
