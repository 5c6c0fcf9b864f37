"""Study of the unbuffered DB core"""


class StudyError(RuntimeError):
    pass
